* Chopper clock at the bench: 10 kHz, 1 ns edges into the kit buffer of dut.inc
* The edges carry a PWL corner every 100 ps through their first 6 ns, so the solver steps
* through every gate of the logic that switches on them. With a plain 1 ns pulse it crossed
* the clock tree's edge in 0.2 ns steps, and the divider's flops (falling-edge toggles) could
* settle their latches either way on the rising edge; the servo chopper then swapped after 8 to
* 12 periods instead of 16 (doc/failures/divider_clock_edges.rst). The waveform is that of the
* pulse, repeated every period from clock_start.
.param edge=1n
Vclk clk_src 0 pwl(
+ 0 0 {clock_start} 0 {clock_start + 0.1n} {0.1 * vdd} {clock_start + 0.2n} {0.2 * vdd}
+ {clock_start + 0.3n} {0.3 * vdd} {clock_start + 0.4n} {0.4 * vdd} {clock_start + 0.5n} {0.5 * vdd} {clock_start + 0.6n} {0.6 * vdd}
+ {clock_start + 0.7n} {0.7 * vdd} {clock_start + 0.8n} {0.8 * vdd} {clock_start + 0.9n} {0.9 * vdd} {clock_start + 1.0n} {vdd}
+ {clock_start + 1.1n} {vdd} {clock_start + 1.2n} {vdd} {clock_start + 1.3n} {vdd} {clock_start + 1.4n} {vdd}
+ {clock_start + 1.5n} {vdd} {clock_start + 1.6n} {vdd} {clock_start + 1.7n} {vdd} {clock_start + 1.8n} {vdd}
+ {clock_start + 1.9n} {vdd} {clock_start + 2.0n} {vdd} {clock_start + 2.1n} {vdd} {clock_start + 2.2n} {vdd}
+ {clock_start + 2.3n} {vdd} {clock_start + 2.4n} {vdd} {clock_start + 2.5n} {vdd} {clock_start + 2.6n} {vdd}
+ {clock_start + 2.7n} {vdd} {clock_start + 2.8n} {vdd} {clock_start + 2.9n} {vdd} {clock_start + 3.0n} {vdd}
+ {clock_start + 3.1n} {vdd} {clock_start + 3.2n} {vdd} {clock_start + 3.3n} {vdd} {clock_start + 3.4n} {vdd}
+ {clock_start + 3.5n} {vdd} {clock_start + 3.6n} {vdd} {clock_start + 3.7n} {vdd} {clock_start + 3.8n} {vdd}
+ {clock_start + 3.9n} {vdd} {clock_start + 4.0n} {vdd} {clock_start + 4.1n} {vdd} {clock_start + 4.2n} {vdd}
+ {clock_start + 4.3n} {vdd} {clock_start + 4.4n} {vdd} {clock_start + 4.5n} {vdd} {clock_start + 4.6n} {vdd}
+ {clock_start + 4.7n} {vdd} {clock_start + 4.8n} {vdd} {clock_start + 4.9n} {vdd} {clock_start + 5.0n} {vdd}
+ {clock_start + 5.1n} {vdd} {clock_start + 5.2n} {vdd} {clock_start + 5.3n} {vdd} {clock_start + 5.4n} {vdd}
+ {clock_start + 5.5n} {vdd} {clock_start + 5.6n} {vdd} {clock_start + 5.7n} {vdd} {clock_start + 5.8n} {vdd}
+ {clock_start + 5.9n} {vdd} {clock_start + 6.0n} {vdd} {clock_start + period / 2} {vdd} {clock_start + period / 2 + 0.1n} {0.9 * vdd}
+ {clock_start + period / 2 + 0.2n} {0.8 * vdd} {clock_start + period / 2 + 0.3n} {0.7 * vdd} {clock_start + period / 2 + 0.4n} {0.6 * vdd} {clock_start + period / 2 + 0.5n} {0.5 * vdd}
+ {clock_start + period / 2 + 0.6n} {0.4 * vdd} {clock_start + period / 2 + 0.7n} {0.3 * vdd} {clock_start + period / 2 + 0.8n} {0.2 * vdd} {clock_start + period / 2 + 0.9n} {0.1 * vdd}
+ {clock_start + period / 2 + 1.0n} 0 {clock_start + period / 2 + 1.1n} 0 {clock_start + period / 2 + 1.2n} 0 {clock_start + period / 2 + 1.3n} 0
+ {clock_start + period / 2 + 1.4n} 0 {clock_start + period / 2 + 1.5n} 0 {clock_start + period / 2 + 1.6n} 0 {clock_start + period / 2 + 1.7n} 0
+ {clock_start + period / 2 + 1.8n} 0 {clock_start + period / 2 + 1.9n} 0 {clock_start + period / 2 + 2.0n} 0 {clock_start + period / 2 + 2.1n} 0
+ {clock_start + period / 2 + 2.2n} 0 {clock_start + period / 2 + 2.3n} 0 {clock_start + period / 2 + 2.4n} 0 {clock_start + period / 2 + 2.5n} 0
+ {clock_start + period / 2 + 2.6n} 0 {clock_start + period / 2 + 2.7n} 0 {clock_start + period / 2 + 2.8n} 0 {clock_start + period / 2 + 2.9n} 0
+ {clock_start + period / 2 + 3.0n} 0 {clock_start + period / 2 + 3.1n} 0 {clock_start + period / 2 + 3.2n} 0 {clock_start + period / 2 + 3.3n} 0
+ {clock_start + period / 2 + 3.4n} 0 {clock_start + period / 2 + 3.5n} 0 {clock_start + period / 2 + 3.6n} 0 {clock_start + period / 2 + 3.7n} 0
+ {clock_start + period / 2 + 3.8n} 0 {clock_start + period / 2 + 3.9n} 0 {clock_start + period / 2 + 4.0n} 0 {clock_start + period / 2 + 4.1n} 0
+ {clock_start + period / 2 + 4.2n} 0 {clock_start + period / 2 + 4.3n} 0 {clock_start + period / 2 + 4.4n} 0 {clock_start + period / 2 + 4.5n} 0
+ {clock_start + period / 2 + 4.6n} 0 {clock_start + period / 2 + 4.7n} 0 {clock_start + period / 2 + 4.8n} 0 {clock_start + period / 2 + 4.9n} 0
+ {clock_start + period / 2 + 5.0n} 0 {clock_start + period / 2 + 5.1n} 0 {clock_start + period / 2 + 5.2n} 0 {clock_start + period / 2 + 5.3n} 0
+ {clock_start + period / 2 + 5.4n} 0 {clock_start + period / 2 + 5.5n} 0 {clock_start + period / 2 + 5.6n} 0 {clock_start + period / 2 + 5.7n} 0
+ {clock_start + period / 2 + 5.8n} 0 {clock_start + period / 2 + 5.9n} 0 {clock_start + period / 2 + 6.0n} 0 {clock_start + period} 0
+ ) r={clock_start}
