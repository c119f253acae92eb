False operating point of the first-stage common-mode loop
=========================================================

At ff the .op of the OTA once converged to a state with the tails of its cmfb below ground and
the outputs near the bottom rail. The chopped transient from that state never recovered in the
window. The benches now point the .op at the real solution with nodesets on xp, xn and the four
cmfb tail nodes (``frozen.inc``, ``chopping.inc``). The xhigh_po source degeneration that we
took for the cause has since been replaced by MOS stacks (``xhigh_po_overflow.rst``), and the
chopped runs now reach their .op at every corner. The nodesets are kept, because no run has
yet shown that the false state is gone.
