False operating point of the first-stage common-mode loop
=========================================================

At ff the .op of the OTA once converged to a state with the tails of its cmfb below ground and
the outputs near the bottom rail. The chopped transient from that state never recovered in the
window. The benches now point the .op at the real solution with nodesets on xp, xn and the four
cmfb tail nodes (``frozen.inc``, ``chopping.inc``). The cause in the circuit, the xhigh_po source
degeneration of the cmfb pairs, is still there.
