Chopped runs that stepped over the clock edges
==============================================

The chopped benches drove clk through a kit buffer from a pulse with 100 ns edges and a 2 us
maximum step. ngspice crossed each edge in one step of 5 to 25 ns, while the phases and the
dead-time chain switch within a few ns of the buffer's threshold. The break-before-make gap
between ph1 falling and ph2 rising then read 0.1 ns at tt and 0 at ss_cold, so the switches'
charge injection, which sets the offset and ripple figures, was not simulated as it happens.
In the same coarse runs the reset synchroniser could change state with rst held low. In a
servo-hold start at ss_cold rsti went high for one clock period at 2.95 ms and cleared the
servo preset, and under mismatch at tt both flops went to 1 on falling clock edges every 300
to 500 us. Newton settled the latch either way because the step was far longer than the
cells' gate delays.

A smaller maximum step is no cure. With 20 ns the gap still read 0.1 ns at tt. The fix is in
the bench clock (``benches/clock.inc``): the source edge is 1 ns, and the kit buffer gives the
pin its real edge. ngspice puts a breakpoint at each corner of the pulse and restarts with
short steps there, which is where the logic switches. PWL corners every 1 ns through the
middle of a 100 ns edge resolve it too, at about twice the cost of the 1 ns edge.

The 1 ns edge alone was not enough. In the chopped bench at tt, mismatch sample 1 (seed 1)
still flipped both flops at 11.55 ms, on a rising edge, in the first 0.27 ns step after the
pulse's breakpoint, before the buffered clock had moved. In the steps before it, the latch nodes
of the kit flops alternated in sign from one step to the next by about 1e-6 V, which is the
trapezoidal rule ringing on nodes with almost no capacitance (the kit's cell netlists carry no
junction areas). ``xmu=0.4`` in the sign-off configuration's spice options damps that ringing.
With it, the same run, and gear or PWL corners every 1 ns through a 100 ns edge, all stayed
released to 11.62 ms. The chopped bench at tt then ran nominal and mismatch samples 1 to 3 for
30 ms each with no flip and the same gain to 0.02 dB (``signoff sim signoff/dilvox.toml chopped
--corner tt --samples 3``, 2026-12-24, about 8 minutes a run). We keep the 1 ns edge and
``xmu=0.4``. PWL corners cost more than twice the run time, and gear was reported to avoid
the flips only by chance.

Every transient bench now includes ``benches/released_check.inc``, which stops the run with an
error when rsti rises above half the supply after release, so such a run gives no figure.

Runs of 1.05 ms at tt and ss_cold (decks kept out of the project, built on ``dut.inc`` with the
cells of this change), gap measured at half the supply on the fifth cycle:

==========================  ==================  =========  ==============
Clock source                Maximum step        Gap        Run time
==========================  ==================  =========  ==============
pulse, 100 ns edges, tt     2 us                0.1 ns     6.8 s
pulse, 100 ns edges, tt     20 ns               0.1 ns     142 s
PWL, 1 ns corners, tt       2 us                1.9 ns     24.6 s
pulse, 1 ns edges, tt       2 us                1.9 ns     11.8 to 13.5 s
pulse, 1 ns edges, tt       20 ns               1.9 ns     199 s
pulse, 100 ns edges, ss     2 us                0 ns       17.1 s
pulse, 1 ns edges, ss       2 us                3.2 ns     29.3 s
==========================  ==================  =========  ==============

Still open at ff_hot. In CI's run of 2026-12-24 on 92128ea the check stopped three runs at
ff_hot, with rsti at 1.98 V: the chopped bench at 0.45 ms, the start-up bench at 2.1 ms (1.05 ms
after release) and the NEF run of the noise bench at 0.9 ms. Every run at tt and ss_cold stayed
released. The cause at ff_hot is not traced yet, and those rows are open.
