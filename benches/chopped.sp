* Dilvox 40 Hz gain through the whole chopped circuit, EEG range
.param vdd=1.8 ibias=250n range_level=0
.include dut.inc
.include chopping.inc
.param amplitude=1m tone=40 t_start={t_release + 50 * period} t_stop={t_start + 1 / tone}
Vsig sigp cm sin(0 {amplitude} {tone} {t_release})

.tran 0.5u {t_stop} 0 2u
.include levels.inc
* Fourier component at the tone over one whole period, output and electrode signal
.meas tran out_sine integ par('(v(outp) - v(outn)) * sin(6.283185307 * tone * (time - t_release))') from={t_start} to={t_stop}
.meas tran out_cosine integ par('(v(outp) - v(outn)) * cos(6.283185307 * tone * (time - t_release))') from={t_start} to={t_stop}
.meas tran in_sine integ par('v(sigp, cm) * sin(6.283185307 * tone * (time - t_release))') from={t_start} to={t_stop}
.meas tran in_cosine integ par('v(sigp, cm) * cos(6.283185307 * tone * (time - t_release))') from={t_start} to={t_stop}
.meas tran gain40_db param='20 * log10(sqrt(out_sine * out_sine + out_cosine * out_cosine) / sqrt(in_sine * in_sine + in_cosine * in_cosine))'
.end
