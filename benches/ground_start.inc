* Levels of a short chopped run, then the servo's virtual grounds at their DC level
* Values are kept in variables, because reset drops the vectors.

* common-mode levels: a short chopped run from the .ic, read at its end
* The frozen .op is not used here. With mismatch at ss_cold its first pass fails and its
* transient fallback ran for more than 20 minutes, while the .op of a chopped run, with the
* stored state held by .ic, converges at once. The virtual grounds sit at the dump level,
* which the divider sets.
* The servo amplifier's offset, seen across the virtual grounds once it has balanced, is
* kept too (ground_offset); it moves with the servo output by the amplifier's gain, which the
* search runs give.
tran 0.5u 0.2m 0 5u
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
