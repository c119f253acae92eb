* Search for the servo's chopped operating point: short chopped runs before the measured one
* In chopped operation the servo integrates the mean output against its own null (what stays
* unchopped in it: the integrator amplifier's offset through the divider, its chopper's charge
* injection, and the leakage at its virtual grounds) and stands still where the two are equal.
* The null is measured chopped:
* - two runs at presets 0 and 0.1 V give the slope of mean output against preset, and the
*   preset that puts the mean output near zero;
* - two runs there, 20 mV of preset apart, measure how fast the servo output moves. Near the
*   null the rate is linear in the mean output, and its zero is the null; the output's settled
*   slope against the preset then gives the preset that holds it there.
* A deck with no signal sets coarse_search = 0 before the include: the chopped amplifier then
* stands within a mV of zero output at preset 0 (coarse presets of 0.05 to 0.4 mV in the
* offset runs), so the two coarse runs are left out and the fine runs start at preset 0. The
* first fine run measures the triangle, and a first fine run that settles more than 10 mV
* from zero stops the search.
* The servo's own chopper swaps every 16 clock periods and leaves a triangle on its output, so
* each rate compares the servo output one whole servo chopper period (3.2 ms) apart.
* Values are kept in variables, because reset drops the vectors.

* common-mode levels: a short chopped run from the .ic, read at its end
* The frozen .op is not used here. With mismatch at ss_cold its first pass fails and its
* transient fallback ran for more than 20 minutes, while the .op of a chopped run, with the
* stored state held by .ic, converges at once. The virtual grounds sit at the dump level,
* which the divider sets.
* The servo amplifier's offset, seen across the virtual grounds once it has balanced, is
* kept too (ground_offset); it moves with the servo output by the amplifier's gain, which the
* two coarse runs give.
tran 0.5u 0.2m 0 2u
.include stored_start.inc
let last = length(time) - 1
let cm_now = (v(xdut.vsp)[last] + v(xdut.vsn)[last]) / 2
let ground_now = v(xdut.xservo.dump)[last]
let gate_now = v(xdut.vcmi)[last]
let half_supply = v(vdd)[last] / 2
set half_supply = $&half_supply
let grounds = v(xdut.xservo.vgp) - v(xdut.xservo.vgn)
meas tran ground_first avg grounds from = 0.1m to = 0.2m
set ground_zero = $&ground_first
alterparam settled = 0
alterparam servo_cm = $&cm_now
alterparam servo_ground = $&ground_now
alterparam gate_level = $&gate_now
alterparam ground_offset = $ground_zero

* the virtual grounds' common mode at the servo's DC operating point
* Nothing drives the common mode of the virtual grounds: junction leakage pulls them down and
* the divider's conductance to the dump level holds them, so they settle with a time constant
* of seconds, 6 to 31 mV below the dump level (doc/failures/servo_null.rst), which no chopped
* run waits out. Started at the dump level, they drift at several mV/s through every run, and
* the divider's mismatch turns that into servo null. So a run with the clock held (its period
* made 1000 s, steps of up to 40 s) takes them to their DC level, read against the dump level,
* which the chopped runs then start from. The servo output drifts to the null of the held
* phase meanwhile, up to about 0.5 V, and the level moves with it by a few mV per V, so the
* run lasts 400 s and the level must stand within 1 mV over its last 100 s.
set dump_level = $&ground_now
alterparam period = 1000
reset
tran 1 400 0 40
let check_from = 1
let check_to = 400
.include released_check.inc
let last = length(time) - 1
let ground_settle = (v(xdut.xservo.vgp) + v(xdut.xservo.vgn)) / 2
let ground_dc = ground_settle[last] - v(xdut.xservo.dump)[last]
meas tran ground_late find ground_settle at = 300
let ground_move = ground_settle[last] - ground_late
if abs(ground_move) > 1m
  echo Error: the virtual grounds' common mode still moved $&ground_move V from 300 to 400 s
  quit
end
let ground_now = $dump_level + ground_dc
let ground_dc_mv = ground_dc * 1000
echo virtual grounds at their DC level, $&ground_dc_mv mV from the dump level
alterparam period = 100u
alterparam servo_ground = $&ground_now

if $coarse_search
* coarse: the output's slope against the preset
alterparam preset = 0
reset
tran 0.5u 4.05m 0 2u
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
tran 0.5u 4.05m 0 2u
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
else
  set coarse = 0
  set triangle = 0
  set first_ground = $ground_zero
  set ground_slope = 0
  * output against preset: a design figure, refined by the fine runs, used here only to start
  * the second fine run near its own mean
  set slope = 1.19
end

* fine: the servo's rate on either side of the coarse preset
* Each rate goes with the mean output over the same stretch, start transient included, which
* gives the null. The slope against the preset and the output at the coarse preset are taken
* from the last 12 cycles, where the start has settled.
* Without the coarse runs the first fine run starts its windows 0.3 ms earlier, and the second
* one runs for the first half of a servo chopper period only: the servo chopper's phase (the
* Gm offset's ramp and the integrator amplifier's offset step) is then the same in both runs'
* windows, so the difference of their rates still gives the servo's rate against the output,
* while the null comes from the first run's whole period.
if $coarse_search
  set early_from = 0.45m
  set third_stop = 3.75m
  set fourth_stop = 3.75m
else
  set early_from = 0.15m
  set third_stop = 3.45m
  set fourth_stop = 1.6m
  * In ECG the first fine run's rate window starts two servo chopper periods later. The
  * ECG section of the divider (its 1/10 shunt stacks and the 1/100 chain) holds its phase's
  * DC state from the start, and relaxes to the chopped state with a time constant of about
  * 3 ms; meanwhile it feeds the virtual grounds a current that the servo integrates, and
  * the ECG rate gain of about 0.24 per s turns 0.1 mV/s of rate into 4 uV of null
  * (input-referred). In a run of the servo alone the rate over the first period read 26 %
  * under its settled value, and over the third within 0.02 mV/s of it
  * (doc/failures/servo_null.rst). The second fine run keeps its early window: its start
  * transient comes from the Gm's own chopped offset (the signal passes both of the servo's
  * choppers the same way in either phase), not from the preset, so it is that of the first
  * run and cancels in the difference of their rates.
  if range_now > $half_supply
    set early_from = 6.55m
    set third_stop = 9.85m
  end
end
alterparam settled = $triangle
alterparam preset = $coarse
let ground_now = $first_ground + $ground_slope * $coarse
alterparam ground_offset = $&ground_now
reset
tran 0.5u $third_stop 0 2u
let check_from = 2 * 100u
let check_to = $third_stop
.include released_check.inc
.include stored_start.inc
let early_to = $early_from + 0.1m
let late_from = $early_from + 3.2m
let late_to = $early_from + 3.3m
let mean_from = $early_from + 0.05m
let mean_to = $early_from + 3.25m
let settled_from = $third_stop - 1.2m
let output = v(outp) - v(outn)
let servo = v(xdut.vsp) - v(xdut.vsn)
meas tran third_mean avg output from = $&mean_from to = $&mean_to
meas tran third_settled avg output from = $&settled_from to = $third_stop
meas tran third_early avg servo from = $early_from to = $&early_to
meas tran third_late avg servo from = $&late_from to = $&late_to
let grounds = v(xdut.xservo.vgp) - v(xdut.xservo.vgn)
meas tran third_grounds avg grounds from = $&late_from to = $&late_to
set third_ground = $&third_grounds
set third_value = $&third_mean
set third_level = $&third_settled
let third_rate_now = (third_late - third_early) / 3.2m
set third_rate = $&third_rate_now
if $coarse_search = 0
  if abs(third_settled) > 10m
    echo Error: at preset 0 the output settled $&third_settled V from zero, too far for the fine search alone
    quit
  end
  * the triangle, sampled at whole clock periods in the settled window
  * (clock periods 23 to 34 of a 3.45 ms run, 87 to 98 of the longer ECG run)
  let sample_sum = 0
  let cycle = floor(settled_from / 100u) + 1
  let last_cycle = cycle + 11
  while cycle <= last_cycle
    let sample_time = cycle * 100u
    meas tran sample find output at = $&sample_time
    let sample_sum = sample_sum + sample
    let cycle = cycle + 1
  end
  let triangle_now = sample_sum / 12 - third_settled
  set triangle = $&triangle_now
  set first_ground = $third_ground

  * the half-period figures that the short second run repeats
  meas tran third_half_mean avg output from = 0.2m to = 1.5m
  meas tran third_half_early avg servo from = 0.15m to = 0.25m
  meas tran third_mid avg servo from = 1.45m to = 1.55m
  meas tran third_half_settled avg output from = 1.0m to = 1.6m
  meas tran third_half_grounds avg grounds from = 1.45m to = 1.55m
  let third_half_rate_now = (third_mid - third_half_early) / 1.3m
  set third_half_rate = $&third_half_rate_now
  set third_half_value = $&third_half_mean
  set third_half_level = $&third_half_settled
  set third_half_ground = $&third_half_grounds
end

let fourth_preset = $coarse + 0.02
let fourth_start = $third_level + 0.02 * $slope + $triangle
alterparam settled = $&fourth_start
alterparam preset = $&fourth_preset
let ground_now = $first_ground + $ground_slope * fourth_preset
alterparam ground_offset = $&ground_now
reset
tran 0.5u $fourth_stop 0 2u
let check_from = 2 * 100u
let check_to = $fourth_stop
.include released_check.inc
.include stored_start.inc
let output = v(outp) - v(outn)
let servo = v(xdut.vsp) - v(xdut.vsn)
if $coarse_search
  meas tran fourth_mean avg output from = 0.5m to = 3.7m
  meas tran fourth_settled avg output from = 2.55m to = 3.75m
  meas tran fourth_early avg servo from = 0.45m to = 0.55m
  meas tran fourth_late avg servo from = 3.65m to = 3.75m
  let fourth_rate = (fourth_late - fourth_early) / 3.2m
  let rate_gain = (fourth_rate - $third_rate) / (fourth_mean - $third_value)
  let fine_slope = (fourth_settled - $third_level) / 0.02
  set fourth_rate_text = $&fourth_rate
else
  meas tran fourth_half_mean avg output from = 0.2m to = 1.5m
  meas tran fourth_early avg servo from = 0.15m to = 0.25m
  meas tran fourth_mid avg servo from = 1.45m to = 1.55m
  meas tran fourth_half_settled avg output from = 1.0m to = 1.6m
  let grounds = v(xdut.xservo.vgp) - v(xdut.xservo.vgn)
  meas tran fourth_half_grounds avg grounds from = 1.45m to = 1.55m
  let fourth_half_rate = (fourth_mid - fourth_early) / 1.3m
  let rate_gain = (fourth_half_rate - $third_half_rate) / (fourth_half_mean - $third_half_value)
  let fine_slope = (fourth_half_settled - $third_half_level) / 0.02
  let ground_slope_now = (fourth_half_grounds - $third_half_ground) / 0.02
  set ground_slope = $&ground_slope_now
  set fourth_rate_text = $&fourth_half_rate
end
let null = $third_value - $third_rate / rate_gain
set rate_gain = $&rate_gain
set slope = $&fine_slope
let preset_found = $coarse + (null - $third_level) / fine_slope
echo servo rates $third_rate and $fourth_rate_text V/s, rate gain $rate_gain per s, null $&null V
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
