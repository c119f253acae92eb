* Chopper clock at the bench: 10 kHz, 1 ns edges into the kit buffer of dut.inc
* The edges carry a PWL corner every 50 ps through their first 4 ns, so the solver steps
* through every gate of the logic that switches on them. With a plain 1 ns pulse it crossed
* the clock tree's edge in 0.2 ns steps, and the divider's flops (falling-edge toggles) could
* settle their latches either way on the rising edge; the servo chopper then swapped after 8 to
* 12 periods instead of 16 (doc/failures/divider_clock_edges.rst). The waveform is that of the
* pulse, repeated every period from clock_start.
.param edge=1n
Vclk clk_src 0 pwl(
+ 0 0 {clock_start} 0 {clock_start + 0.05n} {0.05 * vdd} {clock_start + 0.10n} {0.10 * vdd}
+ {clock_start + 0.15n} {0.15 * vdd} {clock_start + 0.20n} {0.20 * vdd} {clock_start + 0.25n} {0.25 * vdd} {clock_start + 0.30n} {0.30 * vdd}
+ {clock_start + 0.35n} {0.35 * vdd} {clock_start + 0.40n} {0.40 * vdd} {clock_start + 0.45n} {0.45 * vdd} {clock_start + 0.50n} {0.50 * vdd}
+ {clock_start + 0.55n} {0.55 * vdd} {clock_start + 0.60n} {0.60 * vdd} {clock_start + 0.65n} {0.65 * vdd} {clock_start + 0.70n} {0.70 * vdd}
+ {clock_start + 0.75n} {0.75 * vdd} {clock_start + 0.80n} {0.80 * vdd} {clock_start + 0.85n} {0.85 * vdd} {clock_start + 0.90n} {0.90 * vdd}
+ {clock_start + 0.95n} {0.95 * vdd} {clock_start + 1.00n} {vdd} {clock_start + 1.05n} {vdd} {clock_start + 1.10n} {vdd}
+ {clock_start + 1.15n} {vdd} {clock_start + 1.20n} {vdd} {clock_start + 1.25n} {vdd} {clock_start + 1.30n} {vdd}
+ {clock_start + 1.35n} {vdd} {clock_start + 1.40n} {vdd} {clock_start + 1.45n} {vdd} {clock_start + 1.50n} {vdd}
+ {clock_start + 1.55n} {vdd} {clock_start + 1.60n} {vdd} {clock_start + 1.65n} {vdd} {clock_start + 1.70n} {vdd}
+ {clock_start + 1.75n} {vdd} {clock_start + 1.80n} {vdd} {clock_start + 1.85n} {vdd} {clock_start + 1.90n} {vdd}
+ {clock_start + 1.95n} {vdd} {clock_start + 2.00n} {vdd} {clock_start + 2.05n} {vdd} {clock_start + 2.10n} {vdd}
+ {clock_start + 2.15n} {vdd} {clock_start + 2.20n} {vdd} {clock_start + 2.25n} {vdd} {clock_start + 2.30n} {vdd}
+ {clock_start + 2.35n} {vdd} {clock_start + 2.40n} {vdd} {clock_start + 2.45n} {vdd} {clock_start + 2.50n} {vdd}
+ {clock_start + 2.55n} {vdd} {clock_start + 2.60n} {vdd} {clock_start + 2.65n} {vdd} {clock_start + 2.70n} {vdd}
+ {clock_start + 2.75n} {vdd} {clock_start + 2.80n} {vdd} {clock_start + 2.85n} {vdd} {clock_start + 2.90n} {vdd}
+ {clock_start + 2.95n} {vdd} {clock_start + 3.00n} {vdd} {clock_start + 3.05n} {vdd} {clock_start + 3.10n} {vdd}
+ {clock_start + 3.15n} {vdd} {clock_start + 3.20n} {vdd} {clock_start + 3.25n} {vdd} {clock_start + 3.30n} {vdd}
+ {clock_start + 3.35n} {vdd} {clock_start + 3.40n} {vdd} {clock_start + 3.45n} {vdd} {clock_start + 3.50n} {vdd}
+ {clock_start + 3.55n} {vdd} {clock_start + 3.60n} {vdd} {clock_start + 3.65n} {vdd} {clock_start + 3.70n} {vdd}
+ {clock_start + 3.75n} {vdd} {clock_start + 3.80n} {vdd} {clock_start + 3.85n} {vdd} {clock_start + 3.90n} {vdd}
+ {clock_start + 3.95n} {vdd} {clock_start + 4.00n} {vdd} {clock_start + period / 2} {vdd} {clock_start + period / 2 + 0.05n} {0.95 * vdd}
+ {clock_start + period / 2 + 0.10n} {0.90 * vdd} {clock_start + period / 2 + 0.15n} {0.85 * vdd} {clock_start + period / 2 + 0.20n} {0.80 * vdd} {clock_start + period / 2 + 0.25n} {0.75 * vdd}
+ {clock_start + period / 2 + 0.30n} {0.70 * vdd} {clock_start + period / 2 + 0.35n} {0.65 * vdd} {clock_start + period / 2 + 0.40n} {0.60 * vdd} {clock_start + period / 2 + 0.45n} {0.55 * vdd}
+ {clock_start + period / 2 + 0.50n} {0.50 * vdd} {clock_start + period / 2 + 0.55n} {0.45 * vdd} {clock_start + period / 2 + 0.60n} {0.40 * vdd} {clock_start + period / 2 + 0.65n} {0.35 * vdd}
+ {clock_start + period / 2 + 0.70n} {0.30 * vdd} {clock_start + period / 2 + 0.75n} {0.25 * vdd} {clock_start + period / 2 + 0.80n} {0.20 * vdd} {clock_start + period / 2 + 0.85n} {0.15 * vdd}
+ {clock_start + period / 2 + 0.90n} {0.10 * vdd} {clock_start + period / 2 + 0.95n} {0.05 * vdd} {clock_start + period / 2 + 1.00n} 0 {clock_start + period / 2 + 1.05n} 0
+ {clock_start + period / 2 + 1.10n} 0 {clock_start + period / 2 + 1.15n} 0 {clock_start + period / 2 + 1.20n} 0 {clock_start + period / 2 + 1.25n} 0
+ {clock_start + period / 2 + 1.30n} 0 {clock_start + period / 2 + 1.35n} 0 {clock_start + period / 2 + 1.40n} 0 {clock_start + period / 2 + 1.45n} 0
+ {clock_start + period / 2 + 1.50n} 0 {clock_start + period / 2 + 1.55n} 0 {clock_start + period / 2 + 1.60n} 0 {clock_start + period / 2 + 1.65n} 0
+ {clock_start + period / 2 + 1.70n} 0 {clock_start + period / 2 + 1.75n} 0 {clock_start + period / 2 + 1.80n} 0 {clock_start + period / 2 + 1.85n} 0
+ {clock_start + period / 2 + 1.90n} 0 {clock_start + period / 2 + 1.95n} 0 {clock_start + period / 2 + 2.00n} 0 {clock_start + period / 2 + 2.05n} 0
+ {clock_start + period / 2 + 2.10n} 0 {clock_start + period / 2 + 2.15n} 0 {clock_start + period / 2 + 2.20n} 0 {clock_start + period / 2 + 2.25n} 0
+ {clock_start + period / 2 + 2.30n} 0 {clock_start + period / 2 + 2.35n} 0 {clock_start + period / 2 + 2.40n} 0 {clock_start + period / 2 + 2.45n} 0
+ {clock_start + period / 2 + 2.50n} 0 {clock_start + period / 2 + 2.55n} 0 {clock_start + period / 2 + 2.60n} 0 {clock_start + period / 2 + 2.65n} 0
+ {clock_start + period / 2 + 2.70n} 0 {clock_start + period / 2 + 2.75n} 0 {clock_start + period / 2 + 2.80n} 0 {clock_start + period / 2 + 2.85n} 0
+ {clock_start + period / 2 + 2.90n} 0 {clock_start + period / 2 + 2.95n} 0 {clock_start + period / 2 + 3.00n} 0 {clock_start + period / 2 + 3.05n} 0
+ {clock_start + period / 2 + 3.10n} 0 {clock_start + period / 2 + 3.15n} 0 {clock_start + period / 2 + 3.20n} 0 {clock_start + period / 2 + 3.25n} 0
+ {clock_start + period / 2 + 3.30n} 0 {clock_start + period / 2 + 3.35n} 0 {clock_start + period / 2 + 3.40n} 0 {clock_start + period / 2 + 3.45n} 0
+ {clock_start + period / 2 + 3.50n} 0 {clock_start + period / 2 + 3.55n} 0 {clock_start + period / 2 + 3.60n} 0 {clock_start + period / 2 + 3.65n} 0
+ {clock_start + period / 2 + 3.70n} 0 {clock_start + period / 2 + 3.75n} 0 {clock_start + period / 2 + 3.80n} 0 {clock_start + period / 2 + 3.85n} 0
+ {clock_start + period / 2 + 3.90n} 0 {clock_start + period / 2 + 3.95n} 0 {clock_start + period / 2 + 4.00n} 0 {clock_start + period} 0
+ ) r={clock_start}
