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
set coarse_search = 0
.include equilibrium_search.inc

* 20 cycles to settle, 50 measured
* An ECG run goes on for one servo chopper period more, for the equilibrium check below.
if range_now < $half_supply
  set window_stop = 7.05m
  set rate_from = 0.45m
  set rate_span = 6.4m
else
  set window_stop = 10.25m
  set rate_from = 6.95m
  set rate_span = 3.2m
end
tran 0.5u $window_stop 0 2u
.include levels.inc
.include stored_start.inc
let check_from = 2 * 100u
let check_to = $window_stop
.include released_check.inc

* In ECG a window whose own rate (below) puts the servo more than 4 uV input-referred from
* its null is run once more, started at the null that this rate gives, because the search's
* first fine run can still leave an ECG sample well away from its null
* (doc/failures/servo_null.rst).
if range_now > $half_supply
  let output = v(outp) - v(outn)
  let servo = (v(xdut.vsp) - v(xdut.vsn)) * 1000
  meas tran pass_mean avg output from = 2.05m to = 7.05m
  let pass_to = $rate_from + 0.1m
  let pass_last_from = $rate_from + $rate_span
  let pass_last_to = pass_last_from + 0.1m
  meas tran pass_first avg servo from = $rate_from to = $&pass_to
  meas tran pass_last avg servo from = $&pass_last_from to = $&pass_last_to
  let pass_rate = (pass_last - pass_first) / 1000 / $rate_span
  * The gain is the secant from the search's first fine run, whose rate is read as late, to
  * this window: the search's own gain spans 20 mV of preset, and near the null it was seen
  * to differ from the local one by nearly two times (doc/failures/servo_null.rst). A secant
  * of the wrong sign, or across less than 0.5 mV of mean output, leaves the search's gain.
  let pass_gain = $rate_gain
  let pass_span = pass_mean - $third_value
  if abs(pass_span) > 0.5m
    let pass_secant = (pass_rate - $third_rate) / pass_span
    if pass_secant * $rate_gain > 0
      let pass_gain = pass_secant
    end
  end
  let pass_null = pass_mean - pass_rate / pass_gain
  let pass_distance_uv = abs(pass_null - pass_mean) / 100 * 1e6
  if pass_distance_uv > 4
    let pass_preset = $preset_now + (pass_null - pass_mean) / $slope
    echo first window $&pass_distance_uv uV from its null at $&pass_null V, run again at preset $&pass_preset V
    let pass_start = pass_null + $triangle
    alterparam settled = $&pass_start
    alterparam preset = $&pass_preset
    let ground_now = $first_ground + $ground_slope * pass_preset
    alterparam ground_offset = $&ground_now
    reset
    * the node levels printed above stay those of the first window, printed once
    tran 0.5u $window_stop 0 2u
    .include stored_start.inc
    let check_from = 2 * 100u
    let check_to = $window_stop
    .include released_check.inc
  end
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
* the divider's start transient (see equilibrium_search.inc); the mean output moves with the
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
  tran 0.5u 2.25m 0 2u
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
