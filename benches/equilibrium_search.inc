* Search for the servo's chopped operating point with a DC input: short chopped runs before the measured one
* In chopped operation the servo integrates the mean output against its own null (what stays
* unchopped in it: the integrator amplifier's offset through the divider, its chopper's charge
* injection, and the leakage at its virtual grounds) and stands still where the two are equal.
* The null is measured chopped:
* - two runs at presets 0 and 0.1 V give the slope of mean output against preset, and the
*   preset that puts the mean output near zero;
* - two runs there, 20 mV of preset apart, measure how fast the servo output moves. Near the
*   null the rate is linear in the mean output, and its zero is the null; the output's settled
*   slope against the preset then gives the preset that holds it there.
* The servo's own chopper swaps every 16 clock periods and leaves a triangle on its output, so
* each rate compares the servo output one whole servo chopper period (3.2 ms) apart.
* The offset bench, with no signal, has a search of its own (benches/offset.sp).
* Values are kept in variables, because reset drops the vectors.

.include ground_start.inc

* coarse: the output's slope against the preset
alterparam preset = 0
reset
tran 0.5u 4.05m 0 5u
let check_from = 2 * 100u
let check_to = 4.05m
.include released_check.inc
.include stored_start.inc
let output = v(outp) - v(outn)
meas tran first_mean avg output from = 2.05m to = 4.05m
set first_value = $&first_mean
let grounds = v(xdut.xservo.vgp) - v(xdut.xservo.vgn)
meas tran first_grounds avg grounds from = 3.95m to = 4.05m
set first_ground = $&first_grounds

* The Miller integrator's chopped-offset triangle: its deviation from the mean at the run's
* start phase (whole clock periods after t = 0) sets where the runs below start it.
let sample_sum = 0
let cycle = 21
while cycle <= 40
  let sample_time = cycle * 100u
  meas tran sample find output at = $&sample_time
  let sample_sum = sample_sum + sample
  let cycle = cycle + 1
end
let triangle_now = sample_sum / 20 - first_mean
set triangle = $&triangle_now

* A first guess of the slope starts the second run near its own mean.
let second_start = first_mean - 0.12 + triangle_now
alterparam settled = $&second_start
alterparam preset = 0.1
reset
tran 0.5u 4.05m 0 5u
let check_from = 2 * 100u
let check_to = 4.05m
.include released_check.inc
.include stored_start.inc
let output = v(outp) - v(outn)
meas tran second_mean avg output from = 2.05m to = 4.05m
let grounds = v(xdut.xservo.vgp) - v(xdut.xservo.vgn)
meas tran second_grounds avg grounds from = 3.95m to = 4.05m
let ground_slope_now = (second_grounds - $first_ground) / 0.1
set ground_slope = $&ground_slope_now
let slope_now = (second_mean - $first_value) / 0.1
set slope = $&slope_now
let coarse_now = (0 - $first_value) / $slope
set coarse = $&coarse_now
echo output slope $slope against the preset, coarse preset $coarse V, triangle $triangle V
echo servo amplifier input $first_ground V, moving $ground_slope V per V of servo output

* fine: the servo's rate on either side of the coarse preset
* Each rate goes with the mean output over the same stretch, start transient included, which
* gives the null. The slope against the preset and the output at the coarse preset are taken
* from the last 12 cycles, where the start has settled.
alterparam settled = $triangle
alterparam preset = $coarse
let ground_now = $first_ground + $ground_slope * $coarse
alterparam ground_offset = $&ground_now
reset
tran 0.5u 3.75m 0 5u
let check_from = 2 * 100u
let check_to = 3.75m
.include released_check.inc
.include stored_start.inc
let output = v(outp) - v(outn)
let servo = v(xdut.vsp) - v(xdut.vsn)
meas tran third_mean avg output from = 0.5m to = 3.7m
meas tran third_settled avg output from = 2.55m to = 3.75m
meas tran third_early avg servo from = 0.45m to = 0.55m
meas tran third_late avg servo from = 3.65m to = 3.75m
set third_value = $&third_mean
set third_level = $&third_settled
let third_rate_now = (third_late - third_early) / 3.2m
set third_rate = $&third_rate_now

let fourth_preset = $coarse + 0.02
let fourth_start = $third_level + 0.02 * $slope + $triangle
alterparam settled = $&fourth_start
alterparam preset = $&fourth_preset
let ground_now = $first_ground + $ground_slope * fourth_preset
alterparam ground_offset = $&ground_now
reset
tran 0.5u 3.75m 0 5u
let check_from = 2 * 100u
let check_to = 3.75m
.include released_check.inc
.include stored_start.inc
let output = v(outp) - v(outn)
let servo = v(xdut.vsp) - v(xdut.vsn)
meas tran fourth_mean avg output from = 0.5m to = 3.7m
meas tran fourth_settled avg output from = 2.55m to = 3.75m
meas tran fourth_early avg servo from = 0.45m to = 0.55m
meas tran fourth_late avg servo from = 3.65m to = 3.75m
let fourth_rate = (fourth_late - fourth_early) / 3.2m
let rate_gain = (fourth_rate - $third_rate) / (fourth_mean - $third_value)
let fine_slope = (fourth_settled - $third_level) / 0.02
let null = $third_value - $third_rate / rate_gain
set rate_gain = $&rate_gain
set slope = $&fine_slope
let preset_found = $coarse + (null - $third_level) / fine_slope
echo servo rates $third_rate and $&fourth_rate V/s, rate gain $rate_gain per s, null $&null V
echo servo preset $&preset_found V
* negative feedback: the servo moves the mean output towards the null
if fine_slope * rate_gain >= 0
  echo Error: the servo does not move the mean output towards its null, so the search has none
  quit
end
let final_start = null + $triangle
alterparam settled = $&final_start
alterparam preset = $&preset_found
set preset_now = $&preset_found
let ground_now = $first_ground + $ground_slope * preset_found
alterparam ground_offset = $&ground_now
reset
