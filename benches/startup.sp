* Dilvox start-up: supply ramp from 0 V with rst held, release at 1.05 ms, outputs at 3 ms
.param vdd=1.8 ibias=250n range_level=0
.include dut.inc
.param period=100u ramp=100u t_release=1.05m clock_start=50u t_end=3m
.csparam check_from={t_release + 3 * period} check_to={t_end} t_end={t_end} supply={vdd}
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Ibias vdd ibias pwl(0 0 {ramp} {ibias})
.include clock.inc
* rst falls a quarter period before the clk edge at t_release, clear of the edge (as in
* chopping.inc)
Vrst rst 0 pwl(0 {vdd} {t_release - period / 4} {vdd} {t_release - period / 4 + edge} 0)
Vrange range 0 {range_level}
Vsig sigp cm dc 0

.control
* The run goes 1 us past t_end: the clock guard (clock.inc) has a breakpoint on the clock edge
* at t_end, and a run ending there stopped a rounding step short of it, where a reading at
* t_end found no point.
let t_run = t_end + 1u
tran 0.5u $&t_run 0 5u
.include levels.inc
.include released_check.inc
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outp) - v(outn)
meas tran out_cm_end find out_cm at = $&t_end
meas tran out_dm_end find out_dm at = $&t_end
let vocm_err_mv = abs(out_cm_end - supply / 2) * 1000
let vod_mv = abs(out_dm_end) * 1000
print vocm_err_mv vod_mv
.endc
.end
