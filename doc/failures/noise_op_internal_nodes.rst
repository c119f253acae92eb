The .op inside .noise lands in the false common-mode state
===========================================================

Symptom
  The noise bench's estimate stopped at its own gain check: the frozen circuit gave a gain of
  0.0005 at 10 Hz in the clk-high phase, although the ``op`` commands just before it converged
  directly to the released, amplifying state (gain 100), and the frequency-response benches,
  whose ``ac`` also runs its own .op, gave 40 dB.

Cause
  ngspice sets the circuit up again for each analysis. For ``noise`` it gives every MOS whose
  model has ``tnoimod=1`` (nearly every bin of the kit's 1.8 V devices) internal source and drain
  nodes, which it does not create for ``op`` or ``ac`` (the "Source conductance reset to 1.0e3
  mho" warnings appear only then). No .nodeset names those nodes, the first Newton pass from
  the released nodesets failed, spice3 gmin and source stepping failed, and the transient
  fallback ended in the false state of the common-mode loops. An ``ac`` run placed before the
  ``noise`` did not help: each analysis starts again from the nodesets.

Fix
  The noise bench sets ``.option rshunt=1e15``: a 1e15 ohm conductance from every node to
  ground, which ngspice adds to the matrix without a noise source. At these node levels it
  carries at most 2 fA, as much as the junctions' gmin of 1e-15 S already carries. With it the
  .op inside ``noise`` converges directly at tt and at ff_hot (0.533 and 0.581 uVrms, runs of
  ``signoff sim signoff/dilvox.toml noise --corner C --samples 0`` on 2026-12-24).
  The clk-low phase, whose .op converged without the shunt too, gives the same estimate
  with and without it at tt (0.5334 and 0.5338 uVrms with that phase in both places), so the
  shunt does not move the figure. The shunt is set in the noise bench alone: in the offset
  bench's search for the servo's operating point it changed the chopped runs (the preset
  servo of the servo-hold bench collapsed at tt), so it was taken out there again.

Still open
  At ss_cold the clk-high .op inside ``noise`` still fails with the shunt, and with 1e14, 1e13
  and 1e12 ohm or 20000 first-pass iterations (single-point runs of the same deck); the row
  stays open in the sign-off's open items.
