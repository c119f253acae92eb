* Dilvox servo hold: 3 mV DC in, servo started where it cancels it, output must stay put
.param vdd=1.8 ibias=250n range_level=0
.include dut.inc
.include equilibrium.inc
Vsig sigp cm dc 3m

.control
.include equilibrium_search.inc

tran 0.5u 7.05m 0 2u
let output = v(outp) - v(outn)
meas tran early_mean avg output from = 2.05m to = 3.05m
meas tran late_mean avg output from = 6.05m to = 7.05m
let drift_uv = abs(late_mean - early_mean) / 100 * 1e6
print drift_uv
let servo = (v(xdut.vsp) - v(xdut.vsn)) * 1000
meas tran servo_start_mv find servo at = 0.5u
meas tran servo_end_mv find servo at = 7.049m
.endc
.end
