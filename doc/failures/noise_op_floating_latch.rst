The .op inside .noise fails on the flops' floating latch nodes
==============================================================

Symptom
  In the clk-high phase of the noise bench at tt and ss_cold, both ``op`` commands converged
  in their first Newton pass, but the .op that ``noise`` makes for itself failed, spice3 gmin
  and source stepping failed, and the transient .op took over. The spectrum then had a gain of
  1e-10 from 0.1 Hz to 100 Hz and the estimate stopped at its gain check
  (``signoff sim signoff/dilvox.toml noise --corner tt --samples 0``, 2026-12-24).
  The clk-low phase and both phases at ff_hot were not affected.

Where the fallback lands
  The transient .op is a 10 us transient from the nodesets, and its last point is used as the
  operating point whether or not it is a DC solution. Written out in a copy of the bench with
  ``.op`` and ``.noise`` cards, it had the reset synchroniser set (rsti at 1.8 V), both outputs
  at 0.05 V and the OTA gates at 0.61 V against vcmi = 0.53 V, although the reset switches on
  the gates were on. A DC solution would have the gates at vcmi through those switches, so this
  is the unsettled end of a transient and not a second solution of any loop. The circuit itself
  needs no mend.

Cause
  For a noise analysis, ngspice gives every MOS whose model has ``tnoimod=1`` separate noise
  nodes for its source and drain resistance. In the kit's standard cells the latch pass devices
  (``special_nfet_01v8``, four in each ``dfrbp_1`` and two in each ``dfstp_1``, so 24 in the
  control logic) are drawn with ``nrd = nrs = 0``, so these nodes are tied to the device's
  terminals with 1e3 S (the "Drain conductance reset to 1.0e3 mho" warnings). With the clock
  held, some latch nodes next to these devices are left with every device off. Such a node and
  its noise node then form a pair joined by 1e3 S whose common level only gmin (1e-15 S) sets.
  That is below the resolution of the matrix (1e3 S carries about 1e-13 S of rounding), so
  Newton cannot converge on it, from any start.

  The control logic on its own (clk high, rst low, the released nodesets) shows the same: the
  plain .op converges, the .op inside ``noise`` falls back. Nodesets written with 15 digits from
  the converged .op did not help. With gmin at 1e-12 S, or with the pass devices at ``tnoimod=0``,
  the .op inside ``noise`` converges directly.

Fix
  The noise bench sets ``tnoimod=0`` on the 24 pass devices before each phase (``altermod``),
  so the .op inside ``noise`` solves the same circuit as the ``op`` commands. This only changes
  the thermal noise model of logic devices whose noise does not reach the outputs. The whole
  control logic contributes 2e-14 uVrms referred to the input at ss_cold. The 1e15 ohm shunt
  that the bench carried before is removed. It had been pulling the Tohm gate nodes, so the gate
  common mode at tt moves from 3.38 mV to below 0.002 mV. The gain check of the estimate stays, so a
  fallback state still stops the bench.

Runs of ``signoff sim signoff/dilvox.toml noise --corner C --samples 0`` on 2026-12-24 with the
extracted core, with no transient .op, gmin stepping or conductance reset in the log (the
larger of the two phases):

=========  ===============  =====  ===========
Corner     Noise (uVrms)    NEF    Supply (uA)
=========  ===============  =====  ===========
tt         0.533            6.03   5.46
ss_cold    0.520            6.36   5.29
ff_hot     0.572            5.80   5.73
=========  ===============  =====  ===========

With the schematic core, ff_hot gave 0.568 uVrms and an NEF of 5.75 both before and after the
change, so the change itself does not move the estimate.
