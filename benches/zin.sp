* Dilvox differential input impedance, 10 mV DC from the start, ECG range
* The run starts where the chip stands once settled with 10 mV in: the Miller outputs at
* their 1 V and the servo at its zero-input operating point, so the window reads the DC
* input current and not the charging of the input capacitors.
.param vdd=1.8 ibias=250n range_level={vdd}
.include dut.inc
.include equilibrium.inc
.param step=10m t_open={20 * period} t_close={t_open + 50 * period}
.csparam t_open={t_open} t_close={t_close} check_from={3 * period} check_to={t_close} step={step}
Vsig sigp cm dc {step}

.control
* common-mode levels of the servo from the frozen .op, then the settled output
* The first .op can end with the OTA gates high and its outputs low; a second .op started
* from there reaches the real state.
op
op
let cm_now = (v(xdut.vsp) + v(xdut.vsn)) / 2
let ground_now = (v(xdut.xservo.vgp) + v(xdut.xservo.vgn)) / 2
let settled_now = 100 * step
alterparam servo_cm = $&cm_now
alterparam servo_ground = $&ground_now
alterparam settled = $&settled_now
alterparam preset = 0
reset
tran 0.5u $&t_close 0 5u
.include levels.inc
.include released_check.inc

meas tran input_mean avg i(vsig) from = $&t_open to = $&t_close
* the two 10 kohm electrodes are outside the amplifier
let zin_mohm = (step / abs(input_mean) - 20k) / 1e6
print zin_mohm

* movement of the output across the window, one cycle's mean at each end, in per cent of 1 V
let output = v(outp) - v(outn)
let first_to = t_open + 100u
let last_from = t_close - 100u
meas tran out_first avg output from = $&t_open to = $&first_to
meas tran out_last avg output from = $&last_from to = $&t_close
let drift_pct = abs(out_last - out_first) * 100
print out_first out_last drift_pct
.endc
.end
