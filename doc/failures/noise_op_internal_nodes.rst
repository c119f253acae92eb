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
  The bench first set ``.option rshunt=1e15``, which let the .op inside ``noise`` converge at tt
  and ff_hot for a while but never at ss_cold, and stopped working at tt once the OTA gates got
  their bias elements. The noise-only nodes that matter are those of the flops' latch pass
  devices, and the nodesets were never the reason. The cause and the fix that replaced the
  shunt are in *The .op inside .noise fails on the flops' floating latch nodes*.
