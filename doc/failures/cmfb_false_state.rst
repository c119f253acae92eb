False operating point of the first-stage common-mode loop
=========================================================

At ff the .op of the OTA once converged to a state with the tails of its cmfb below ground and
the outputs near the bottom rail. The chopped transient from that state never recovered in the
window. The benches now point the .op at the real solution with nodesets on xp, xn and the four
cmfb tail nodes (``frozen.inc``, ``chopping.inc``). The xhigh_po source degeneration that we
took for the cause has since been replaced by MOS stacks (``xhigh_po_overflow.rst``), and the
chopped runs now reach their .op at every corner. The nodesets are kept, because no run has
yet shown that the false state is gone.

The false state that the benches still meet comes from the OTA gates. In the Zin bench at tt
(``signoff sim signoff/dilvox.toml zin --corner tt --samples 0``, 2026-12-24) the .op ended with
vgp at 0.91 V against vcmi = 0.32 V there, the input pair cut off, xp at 0.08 V and the outputs
near 0.08 V. The pseudo-resistors carry about 18 aA, so nothing holds the gates' DC level and
Newton may park them anywhere. A second .op started from that state reaches the real one,
which is why ``ac.inc`` and the offset search run two. The fix belongs in the circuit, as gate
bias elements of 1 to 10 Tohm, and is not landed yet (``ota_gate_bias`` in the open items).
