* Dilvox servo hold: DC in, servo started where it cancels it, output must stay put
.param vdd=1.8 ibias=250n range_level=0
* electrode offset; the datasheet's range comes from runs with --at electrode_offset=...
.param electrode_offset=3m
.include dut.inc
.include equilibrium.inc
Vsig sigp cm dc {electrode_offset}

.control
.include equilibrium_search.inc

tran 0.5u 7.05m 0 5u
.include levels.inc
.include stored_start.inc
let check_from = 2 * 100u
let check_to = 7.05m
.include released_check.inc
let output = v(outp) - v(outn)
meas tran early_mean avg output from = 2.05m to = 3.05m
meas tran late_mean avg output from = 6.05m to = 7.05m
let drift_uv = abs(late_mean - early_mean) / 100 * 1e6
print drift_uv
let servo = (v(xdut.vsp) - v(xdut.vsn)) * 1000
meas tran servo_start_mv find servo at = 0.5u
meas tran servo_end_mv find servo at = 7.049m

* equilibrium check: the servo's own rate over two whole servo chopper periods, and the
* input-referred distance of the mean output from the null that this rate puts it at
meas tran servo_first avg servo from = 0.45m to = 0.55m
meas tran servo_last avg servo from = 6.85m to = 6.95m
let servo_rate_mv_s = (servo_last - servo_first) / 6.4m
let null_distance_uv = abs(servo_rate_mv_s / 1000 / $rate_gain) / 100 * 1e6
print servo_rate_mv_s null_distance_uv
.endc
.end
