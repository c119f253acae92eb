* Dilvox residual offset, mean output over 50 chopper cycles, EEG range
.param vdd=1.8 ibias=250n range_level=0
.include dut.inc
.include chopping.inc
Vsig sigp cm dc 0

.tran 0.5u {t_close} 0 2u
.include levels.inc
.meas tran out_mean avg par('v(outp) - v(outn)') from={t_open} to={t_close}
.meas tran offset_uv param='abs(out_mean) / 100 * 1e6'
.meas tran servo_release_mv find par('(v(xdut.vsp) - v(xdut.vsn)) * 1000') at={t_release}
.meas tran servo_end_mv find par('(v(xdut.vsp) - v(xdut.vsn)) * 1000') at={t_close}
.end
