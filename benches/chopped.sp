* Dilvox 40 Hz gain through the whole chopped circuit, EEG range
.param vdd=1.8 ibias=250n range_level=0
.include dut.inc
.include chopping.inc
.param amplitude=1m tone=40 t_start={t_release + 50 * period} t_stop={t_start + 1 / tone}
.csparam t_start={t_start} t_stop={t_stop} t_release={t_release} tone={tone}
.csparam check_to={t_stop}
Vsig sigp cm sin(0 {amplitude} {tone} {t_release})

.control
tran 0.5u $&t_stop 0 5u
.include levels.inc
.include released_check.inc

* Fourier components at the tone over one whole period, output and electrode signal
let phase = 2 * pi * tone * (time - t_release)
let output = v(outp) - v(outn)
let electrode = v(sigp) - v(cm)
let out_sine_now = output * sin(phase)
let out_cosine_now = output * cos(phase)
let in_sine_now = electrode * sin(phase)
let in_cosine_now = electrode * cos(phase)
meas tran out_sine integ out_sine_now from = $&t_start to = $&t_stop
meas tran out_cosine integ out_cosine_now from = $&t_start to = $&t_stop
meas tran in_sine integ in_sine_now from = $&t_start to = $&t_stop
meas tran in_cosine integ in_cosine_now from = $&t_start to = $&t_stop

* gain with the sign of its in-phase part: an inverting amplifier reads negative here and
* fails the gain rows
let in_power = in_sine * in_sine + in_cosine * in_cosine
let gain_in_phase = (out_sine * in_sine + out_cosine * in_cosine) / in_power
let gain_quadrature = (out_cosine * in_sine - out_sine * in_cosine) / in_power
let gain_signed = gain_in_phase / abs(gain_in_phase) * sqrt(gain_in_phase * gain_in_phase + gain_quadrature * gain_quadrature)
print gain_in_phase gain_quadrature gain_signed
let gain40_db = 20 * log10(max(gain_signed, 1e-6))
print gain40_db

* chopper residual at the output once the tone is taken out: a 10 kHz triangle and a step at
* each chopper edge, both larger where the output is large
let tone_amplitude = 2 * tone * sqrt(out_sine * out_sine + out_cosine * out_cosine)
let tone_fit = 2 * tone * (out_sine * sin(phase) + out_cosine * cos(phase))
meas tran out_mean avg output from = $&t_start to = $&t_stop
let residual = output - tone_fit - out_mean
let window = (time ge t_start) * (time le t_stop)
let near_peak = window * (abs(tone_fit) gt 0.9 * tone_amplitude)
let near_zero = window * (abs(tone_fit) lt 0.1 * tone_amplitude)
let peak_high = vecmax(residual * near_peak - 10 * (1 - near_peak))
let peak_low = -vecmax(-residual * near_peak - 10 * (1 - near_peak))
let zero_high = vecmax(residual * near_zero - 10 * (1 - near_zero))
let zero_low = -vecmax(-residual * near_zero - 10 * (1 - near_zero))
let residual_peak_pct = (peak_high - peak_low) / tone_amplitude * 100
let residual_zero_pct = (zero_high - zero_low) / tone_amplitude * 100
let tone_amplitude_mv = tone_amplitude * 1000
print tone_amplitude_mv residual_peak_pct residual_zero_pct

* gate common mode of the OTA against its reference, mean over the measured period
let gate_offset = (v(xdut.xcore.vgp) + v(xdut.xcore.vgn)) / 2 - v(xdut.vcmi)
meas tran gate_mean avg gate_offset from = $&t_start to = $&t_stop
let gate_cm_mv = abs(gate_mean) * 1000
print gate_cm_mv
.endc
.end
