* Dilvox residual offset at the servo's chopped operating point
* range_level drives the range pin (0 EEG, high ECG), and the sign-off rows run both
.param vdd=1.8 ibias=250n range_level=0
.csparam range_now={range_level}
.include dut.inc
.include equilibrium.inc
Vsig sigp cm dc 0

.control
set coarse_search = 0
.include equilibrium_search.inc

* 20 cycles to settle, 50 measured
tran 0.5u 7.05m 0 2u
.include levels.inc
.include stored_start.inc
let check_from = 2 * 100u
let check_to = 7.05m
.include released_check.inc
let output = v(outp) - v(outn)
meas tran out_mean avg output from = 2.05m to = 7.05m
let offset_uv = abs(out_mean) / 100 * 1e6
print offset_uv
let servo = (v(xdut.vsp) - v(xdut.vsn)) * 1000
meas tran servo_start_mv find servo at = 0.5u
meas tran servo_end_mv find servo at = 7.049m

* equilibrium check: the servo's own rate over two whole servo chopper periods, and the
* input-referred distance of the mean output from the null that this rate puts it at
meas tran servo_first avg servo from = 0.45m to = 0.55m
meas tran servo_last avg servo from = 6.85m to = 6.95m
let servo_rate_mv_s = (servo_last - servo_first) / 6.4m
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
