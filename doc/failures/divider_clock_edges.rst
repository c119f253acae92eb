Servo divider that miscounted in ngspice
========================================

Once the benches simulated dilvox_ctrl as the flow builds it, the servo chopper's divide-by-32
is a synchronous 5-bit counter of falling-edge flops (sky130_fd_sc_hd__dfrtn_1) behind the flow's
clock tree (two levels of clkbuf_8). The logic alone, run at tt through a reset and 36 clock
periods with the bench's 1 ns pulse clock, a 2 us maximum step and ``xmu=0.4``, counted
0, 1, 4, 6, 8, 9, 12 instead of 0, 1, 2, 3, 4, 5, 6: some of its flops also toggled on the
rising edge, and the servo chopper swapped after 8 to 12 clock periods instead of 16. The same
happened with a 0.1 us maximum step and, less often, with ngspice's default ``xmu``. The
solver crossed the buffered clock's edge (about 50 ps at the flops) in steps of about 0.2 ns,
and on that rising edge a master-latch node of the flop swung to -0.48 V, after which Newton
settled the latch either way. The flow's own deck check (one run of each netlist) saw the
hand-written ripple divider miscount once too, and the earlier benches never checked the count.

Fix: the bench clock (``benches/clock.inc``) keeps its 1 ns edges but carries a PWL corner
every 100 ps through the first 6 ns of each edge, repeated every period, so the solver takes a
point at least every 100 ps while the logic switches. On the logic alone at tt (3.6 ms, one
run each) corners every 50 ps through 2 ns, with and without ``xmu=0.4``, and every 100 ps
through 1.2 or 2 ns, and every 200 ps through 2 ns, all counted 0 to 31 and back to 0 exactly.
That was not enough at the slow corner. With corners every 100 ps through 3 ns, CI's offset
runs at ss_cold and 0 C (mismatch samples 4, 5 and 6, whose flops switch later) failed the
count check below: in sample 4 the servo phase fell 1.5 ms after it rose instead of 1.6 ms.
The same deck of sample 4 with corners every 50 ps through 4 ns, or every 100 ps through 6 ns,
counted 1 to 31, 0 to 7 exactly through its first window (ngspice runs of CI's run.sp with only
the clock changed, 2026-12-25). We keep 100 ps through 6 ns. The finer clock roughly doubles
the chopped transients' run time, so the clocked benches' time-outs were raised. gear and
``trtol=1`` also counted right on the logic alone, but like gear against the synchroniser's
flips before (clock_edges.rst), a right count in one run proves little, so the count is
checked in every run.

That was still not the whole cure. In CI's run on 708b377, with corners every 100 ps through
6 ns, offset at ss_cold and 0 C slipped in two of its mismatch samples. Sample 4 passed three
windows of its equilibrium search and then, in the fourth, swapped the servo phase at 1.6 ms and
again at 2.4 ms, after 8 periods instead of 16. Sample 9 swapped first at 0.8 ms, in its first
window. CI's deck of sample 9, rerun alone in ngspice with one thread and stopped after that
window, counted 1 to 31, 0 to 7 exactly, and the two leaves of the flow's clock tree (bits 0
and 1 on one, bits 2 to 4 on the other) crossed half the supply at the same time point, 1.29 ns
after each falling edge (2026-12-25). So a race between the leaves does not show there, and the
same deck counts right or wrong from one run to the next, which points at the solver again. Why
the two runs of one deck differ was not traced (signoff's own ngspice set-up was not compared
with the rerun's).

Every transient bench now counts the servo phase's swaps through the window of its
synchroniser check (``benches/released_check.inc``): they must be as many as the window allows,
and the first and last must lie a whole number of 16-period steps apart, within 25 us. A slip
is printed (``servo_swaps_off``, ``servo_slip_us``) with a warning, and stops nothing, since the
case above is open (signoff/pending, servo_divider_count).

Taken back
----------

The offset runs at ss_cold and 70 C in the same CI run failed in other ways with the routed
netlist: samples 1 and 4 did not start from their stored state, sample 2's .op failed, and
sample 3 slipped as above. None of this was traced before the session's end, so the benches
went back to the hand-written cell netlist (cells/dilvox_ctrl.sp) with the 1 ns pulse clock and
no count check, as they were when they last passed CI. The finer clock, the count check and the
starting states read off the routed netlist are in the history (commits a762356 to 03264c5),
and the switch is an open item (ctrl_routed_in_benches and servo_divider_count).
