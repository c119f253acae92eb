* Dilvox residual offset at the servo's chopped operating point
* range_level drives the range pin (0 EEG, high ECG), and the sign-off rows run both
.param vdd=1.8 ibias=250n range_level=0
.csparam range_now={range_level}
.include dut.inc
.include equilibrium.inc
Vsig sigp cm dc 0
* The servo integrates currents of a few fA on Cs near its null (about 0.25 mV/s of its
* output per mV of mean output in ECG). With ngspice's default absolute current tolerance of
* 1 pA, a 25 ms ECG run at ss, 0 C read the servo's rate 0.2 mV/s off, about 8 uV of null;
* at 1e-15 and 1e-16 A the rates agreed within 0.03 mV/s (doc/failures/servo_null.rst).
.option abstol=1e-15

.control
.include ground_start.inc

* 20 cycles to settle, 50 measured
* The servo's rate is read over whole servo chopper periods, because its own chopper leaves a
* triangle on its output. In ECG it is read over one period that starts two periods after the
* run does, so the run goes on for one period more: the ECG section of the divider (its 1/10
* shunt stacks and the 1/100 chain) holds its phase's DC state from the start and relaxes to
* the chopped state with a time constant of about 3 ms, feeding the virtual grounds a current
* that the servo integrates. At the ECG rate gain of about 0.2 per s, 0.1 mV/s of rate is
* 4 uV of null (input-referred). In a run of the servo alone the rate over the first period
* read 26 % under its settled value, and over the third within 0.02 mV/s of it
* (doc/failures/servo_null.rst).
if range_now < $half_supply
  set window_stop = 7.05m
  set rate_from = 0.45m
  set rate_span = 6.4m
else
  set window_stop = 10.25m
  set rate_from = 6.95m
  set rate_span = 3.2m
end

* servo null search
* With no signal the chopped amplifier stands within about 1 mV of zero output at preset 0,
* so the first window runs there. A short run 20 mV of preset away, over the first half of a
* servo chopper period, gives the servo's rate against the mean output and the output's slope
* against the preset, from its difference with the same half period of the window: the
* servo chopper's phase (the Gm offset's ramp and the integrator amplifier's offset step) is
* the same in both, and so is the start transient, which comes from the Gm's own chopped
* offset, not from the preset. The window's own rate then puts its null. A window more than
* 4 uV (input-referred) from its null is run once more, started at that null.
* The gain run starts at the design slope of 1.19 V of output per V of preset.
alterparam settled = 0.0238
alterparam preset = 0.02
reset
tran 0.5u 1.6m 0 5u
let check_from = 2 * 100u
let check_to = 1.6m
.include released_check.inc
.include stored_start.inc
let output = v(outp) - v(outn)
let servo = v(xdut.vsp) - v(xdut.vsn)
let grounds = v(xdut.xservo.vgp) - v(xdut.xservo.vgn)
meas tran gain_half_mean avg output from = 0.2m to = 1.5m
meas tran gain_early avg servo from = 0.15m to = 0.25m
meas tran gain_mid avg servo from = 1.45m to = 1.55m
meas tran gain_half_settled avg output from = 1.0m to = 1.6m
meas tran gain_half_grounds avg grounds from = 1.45m to = 1.55m
let gain_half_rate_now = (gain_mid - gain_early) / 1.3m
set gain_half_rate = $&gain_half_rate_now
set gain_half_value = $&gain_half_mean
set gain_half_level = $&gain_half_settled
set gain_half_ground = $&gain_half_grounds

* The Miller integrator's chopped-offset triangle, which the OTA's offset sets and the preset
* does not: the output at whole clock periods against its mean. The first window starts on it,
* as the chopped output stands at t = 0; started at its mean instead, the output took about
* 1 ms to settle, and the two halves of the window differed by 1.6 uV.
let sample_sum = 0
let cycle = 10
while cycle <= 15
  let sample_time = cycle * 100u
  meas tran sample find output at = $&sample_time
  let sample_sum = sample_sum + sample
  let cycle = cycle + 1
end
meas tran gain_triangle_mean avg output from = 0.95m to = 1.55m
let triangle_now = sample_sum / 6 - gain_triangle_mean
set triangle = $&triangle_now

* first window, at preset 0
alterparam settled = $triangle
alterparam preset = 0
set preset_now = 0
reset
tran 0.5u $window_stop 0 5u
.include levels.inc
.include stored_start.inc
let check_from = 2 * 100u
let check_to = $window_stop
.include released_check.inc
let output = v(outp) - v(outn)
let servo = v(xdut.vsp) - v(xdut.vsn)
let grounds = v(xdut.xservo.vgp) - v(xdut.xservo.vgn)
let settled_from = $window_stop - 1.2m
meas tran first_settled avg output from = $&settled_from to = $window_stop
if abs(first_settled) > 10m
  echo Error: at preset 0 the output settled $&first_settled V from zero, too far for this search
  quit
end

* rate gain, slope and the servo amplifier's input against the preset
meas tran first_half_mean avg output from = 0.2m to = 1.5m
meas tran first_early avg servo from = 0.15m to = 0.25m
meas tran first_mid avg servo from = 1.45m to = 1.55m
meas tran first_half_settled avg output from = 1.0m to = 1.6m
meas tran first_half_grounds avg grounds from = 1.45m to = 1.55m
let first_half_rate = (first_mid - first_early) / 1.3m
let rate_gain = ($gain_half_rate - first_half_rate) / ($gain_half_value - first_half_mean)
let slope = ($gain_half_level - first_half_settled) / 0.02
let ground_slope = ($gain_half_ground - first_half_grounds) / 0.02
set rate_gain = $&rate_gain
set slope = $&slope
* negative feedback: the servo moves the mean output towards the null
if slope * rate_gain >= 0
  echo Error: the servo does not move the mean output towards its null, so the search has none
  quit
end

* the window's null
meas tran pass_mean avg output from = 2.05m to = 7.05m
let pass_to = $rate_from + 0.1m
let pass_last_from = $rate_from + $rate_span
let pass_last_to = pass_last_from + 0.1m
meas tran pass_first avg servo from = $rate_from to = $&pass_to
meas tran pass_last avg servo from = $&pass_last_from to = $&pass_last_to
meas tran first_grounds avg grounds from = $&pass_last_from to = $&pass_last_to
let pass_rate = (pass_last - pass_first) / $rate_span
let pass_null = pass_mean - pass_rate / rate_gain
let pass_distance_uv = abs(pass_null - pass_mean) / 100 * 1e6
echo servo rate $&pass_rate V/s, rate gain $rate_gain per s, slope $slope, null $&pass_null V

if pass_distance_uv > 4
  * the triangle, sampled at whole clock periods over the last 12 cycles
  let sample_sum = 0
  let cycle = floor(settled_from / 100u) + 1
  let last_cycle = cycle + 11
  while cycle <= last_cycle
    let sample_time = cycle * 100u
    meas tran sample find output at = $&sample_time
    let sample_sum = sample_sum + sample
    let cycle = cycle + 1
  end
  let triangle = sample_sum / 12 - first_settled
  let pass_preset = (pass_null - pass_mean) / slope
  echo first window $&pass_distance_uv uV from its null at $&pass_null V, run again at preset $&pass_preset V
  let pass_start = pass_null + triangle
  alterparam settled = $&pass_start
  alterparam preset = $&pass_preset
  set preset_now = $&pass_preset
  let ground_now = first_grounds + ground_slope * pass_preset
  alterparam ground_offset = $&ground_now
  reset
  * the node levels printed above stay those of the first window, printed once
  tran 0.5u $window_stop 0 5u
  .include stored_start.inc
  let check_from = 2 * 100u
  let check_to = $window_stop
  .include released_check.inc
end
let output = v(outp) - v(outn)
meas tran out_mean avg output from = 2.05m to = 7.05m
let offset_uv = abs(out_mean) / 100 * 1e6
print offset_uv
let servo = (v(xdut.vsp) - v(xdut.vsn)) * 1000
meas tran servo_start_mv find servo at = 0.5u
let end_time = $window_stop - 1u
meas tran servo_end_mv find servo at = $&end_time

* equilibrium check: the servo's own rate over whole servo chopper periods, and the
* input-referred distance of the mean output from the null that this rate puts it at
* In ECG the rate is read over one period that starts two periods after the run does, past
* the divider's start transient (see above); the mean output moves with the
* servo, about 0.01 uV per ms input-referred at this rate, so the window is not moved.
let rate_to = $rate_from + 0.1m
let last_from = $rate_from + $rate_span
let last_to = last_from + 0.1m
meas tran servo_first avg servo from = $rate_from to = $&rate_to
meas tran servo_last avg servo from = $&last_from to = $&last_to
let servo_rate_mv_s = (servo_last - servo_first) / $rate_span
let null_distance_uv = abs(servo_rate_mv_s / 1000 / $rate_gain) / 100 * 1e6
print servo_rate_mv_s null_distance_uv

* settling: the two halves of the window
meas tran first_half avg output from = 2.05m to = 4.55m
meas tran second_half avg output from = 4.55m to = 7.05m
let half_diff_uv = abs(first_half - second_half) / 100 * 1e6
print half_diff_uv

* ripple and the offset that a converter averaging two samples half a period apart reads
meas tran ripple_pp pp output from = 2.05m to = 7.05m
let ripple_pp_mv = ripple_pp * 1000
print ripple_pp_mv
linearize output
let pair_sum = 0
let cycle = 0
while cycle < 50
  let early = 2.05m + cycle * 100u + 25u
  let pair_sum = pair_sum + output[early / 0.5u] + output[(early + 50u) / 0.5u]
  let cycle = cycle + 1
end
let pair_offset_uv = abs(pair_sum / 100) / 100 * 1e6
print pair_offset_uv

* release from reset: the servo output as rsti falls and 20 cycles later, which shows what
* the reset leaves on Cs (the servo amplifier's offset, which the servo then integrates away)
* Its row is held in the EEG range, so the ECG runs leave it out.
if range_now < $half_supply
  alterparam held = 1
  alterparam preset = 0
  alterparam settled = 0
  alterparam ground_offset = 0
  * in reset the virtual grounds are tied to the dump level
  alterparam servo_ground = $dump_level
  reset
  tran 0.5u 2.25m 0 5u
  let servo = (v(xdut.vsp) - v(xdut.vsn)) * 1000
  meas tran release_time when v(xdut.rsti) = $half_supply fall = 1
  let check_from = release_time + 3 * 100u
  let check_to = 2.25m
  .include released_check.inc
  meas tran servo_release_mv find servo at = $&release_time
  let later_time = release_time + 2m
  meas tran servo_later_mv find servo at = $&later_time
  * the same step of the servo output, referred to the input through the output's slope
  let release_step_uv = abs(servo_later_mv - servo_release_mv) / 1000 * $slope / 100 * 1e6
  print release_step_uv
end
.endc
.end
