* Dilvox differential input impedance, 10 mV DC step at release, ECG range
.param vdd=1.8 ibias=250n range_level={vdd}
.include dut.inc
.include chopping.inc
.param step=10m
Vsig sigp cm pwl(0 0 {t_release} 0 {t_release + edge} {step})

.tran 0.5u {t_close} 0 2u
.include levels.inc
.meas tran input_mean avg i(vsig) from={t_open} to={t_close}
* the two 10 kohm electrodes are outside the amplifier
.meas tran zin_mohm param='(step / abs(input_mean) - 20k) / 1e6'
.meas tran out_open find par('v(outp) - v(outn)') at={t_open}
.meas tran out_final avg par('v(outp) - v(outn)') from={t_close - 5 * period} to={t_close}
.meas tran settle_pct param='abs(out_open - out_final) / abs(out_final) * 100'
.end
