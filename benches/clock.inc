* Chopper clock at the bench: 10 kHz, 1 ns edges into the kit buffer of dut.inc
* ngspice puts a breakpoint at each corner of the pulse and restarts with short steps there,
* so the phases and the dead-time chain, which switch within a few ns of each edge, get
* their own time points. A 100 ns edge was crossed in one 5 to 25 ns step, the break-before-make
* gap read 0.1 ns, and the synchroniser's latches could settle either way.
.param edge=1n
Vclk clk_src 0 pulse(0 {vdd} {clock_start} {edge} {edge} {period / 2 - edge} {period})
