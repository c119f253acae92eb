* Chopper clock at the bench: 10 kHz, 1 ns edges into the kit buffer of dut.inc
* ngspice puts a breakpoint at each corner of the pulse and restarts with short steps there,
* so the phases and the dead-time chain, which switch within a few ns of each edge, get
* their own time points. A 100 ns edge was crossed in one 5 to 25 ns step, the break-before-make
* gap read 0.1 ns, and the synchroniser's latches could settle either way.
.param edge=1n
Vclk clk_src 0 pulse(0 {vdd} {clock_start} {edge} {edge} {period / 2 - edge} {period})
* ngspice-45 loses the corner breakpoint of a PULSE source on some edges (a time point lands a
* rounding step short of it) and then crosses the whole edge in one 17 to 20 ns step: 8 of 140
* edges in an offset run at ss_cold, 51 of 600 in the chopped run at tt, where the phases'
* dead time then read 0 and the servo divider once counted 15 periods. A second source with
* corners 2 ns and 1 ns ahead of every clock edge and on the edge's own corners gives each
* edge its time points; with it the same offset run resolved all 140 edges, with 3.3 to
* 3.8 ns of dead time and the divider at 16 periods a phase (doc/failures/ci_time.rst).
Vclock_guard clock_guard 0 pulse(0 {vdd} {clock_start - 2 * edge} {edge} {edge} {edge} {period / 2})
Rclock_guard clock_guard 0 1meg
