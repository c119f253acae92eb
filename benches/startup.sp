* Dilvox start-up: supply ramp from 0 V with rst held, release at 1.05 ms, outputs at 3 ms
.param vdd=1.8 ibias=250n range_level=0
.include dut.inc
.param period=100u edge=100n ramp=100u t_release=1.05m
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Ibias vdd ibias pwl(0 0 {ramp} {ibias})
Vclk clk_src 0 pulse(0 {vdd} 50u {edge} {edge} {period / 2 - edge} {period})
Vrst rst 0 pwl(0 {vdd} {t_release} {vdd} {t_release + edge} 0)
Vrange range 0 {range_level}
Vsig sigp cm dc 0

.tran 0.5u 3m 0 2u
.meas tran out_cm find par('(v(outp) + v(outn)) / 2') at=3m
.meas tran vocm_err_mv param='abs(out_cm - vdd / 2) * 1000'
.meas tran out_dm find par('v(outp) - v(outn)') at=3m
.meas tran vod_mv param='abs(out_dm) * 1000'
.end
