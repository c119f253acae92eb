* Search for the servo's chopped operating point: four short chopped runs before the measured one
* In chopped operation the servo integrates the mean output against its own null (the offsets
* of its Gm pair and loads, and the leakage at its virtual grounds) and stands still where the
* two are equal. The frozen .op gives only the common-mode levels: with mismatch its first
* pass often fails, and the state that ngspice's fallback then reaches holds the servo at a
* false null. So the search measures the null in chopped operation:
* - two runs at presets 0 and 0.1 V give the slope of mean output against preset, taken as
*   linear over this range, and the preset that puts the mean output at zero;
* - two runs there, 20 mV of preset apart, measure how fast the servo output moves after
*   settling. Within a few tens of mV of the null the Gm pair is linear, so the rate is linear
*   in the mean output, and its zero is the null.
* Values are kept in variables, because reset drops the vectors.
op
* a second .op leaves the false state of the common-mode loops (see ac.inc)
op
* With mismatch, and at 70 C, the fallback of the first .op can end with the reset
* synchroniser set. Its common-mode levels are still taken, and the chopped runs start with
* the synchroniser released from the .ic of equilibrium.inc.
if v(xdut.rsti) > v(vdd) / 2
  echo Note: the .op ended with the reset synchroniser set; the chopped runs start released
end
let start_output = v(outp) - v(outn)
let cm_now = (v(xdut.vsp) + v(xdut.vsn)) / 2
let ground_now = (v(xdut.xservo.vgp) + v(xdut.xservo.vgn)) / 2
alterparam settled = $&start_output
alterparam servo_cm = $&cm_now
alterparam servo_ground = $&ground_now

* coarse: the output's slope against the preset
alterparam preset = 0
reset
tran 0.5u 4.05m 0 2u
let output = v(outp) - v(outn)
meas tran first_mean avg output from = 2.05m to = 4.05m
set first_value = $&first_mean

alterparam preset = 0.1
reset
tran 0.5u 4.05m 0 2u
let output = v(outp) - v(outn)
meas tran second_mean avg output from = 2.05m to = 4.05m
let slope_now = (second_mean - $first_value) / 0.1
set slope = $&slope_now
let coarse_now = (0 - $first_value) / $slope
set coarse = $&coarse_now
echo output slope $slope against the preset, coarse preset $coarse V
alterparam settled = 0

* fine: the servo's rate on either side of the coarse preset
alterparam preset = $coarse
reset
tran 0.5u 4.05m 0 2u
let output = v(outp) - v(outn)
let servo = v(xdut.vsp) - v(xdut.vsn)
meas tran third_mean avg output from = 2.05m to = 4.05m
meas tran third_early avg servo from = 2.05m to = 3.05m
meas tran third_late avg servo from = 3.05m to = 4.05m
set third_value = $&third_mean
let third_rate_now = (third_late - third_early) / 1m
set third_rate = $&third_rate_now

let fourth_preset = $coarse + 0.02
alterparam preset = $&fourth_preset
reset
tran 0.5u 4.05m 0 2u
let output = v(outp) - v(outn)
let servo = v(xdut.vsp) - v(xdut.vsn)
meas tran fourth_mean avg output from = 2.05m to = 4.05m
meas tran fourth_early avg servo from = 2.05m to = 3.05m
meas tran fourth_late avg servo from = 3.05m to = 4.05m
let fourth_rate = (fourth_late - fourth_early) / 1m
let rate_gain = (fourth_rate - $third_rate) / (fourth_mean - $third_value)
let null = $third_value - $third_rate / rate_gain
let preset_found = $coarse + (null - $third_value) / $slope
echo servo rates $third_rate and $&fourth_rate V/s, null $&null V
echo servo preset $&preset_found V
* negative feedback: the servo moves the mean output towards the null
if $slope * rate_gain >= 0
  echo Error: the servo does not move the mean output towards its null, so the search has none
  quit
end
alterparam settled = $&null
alterparam preset = $&preset_found
reset
