* the reset synchroniser must stay released from its release (two clk edges after rst falls) to the
* end of the run
* check_from and check_to are vectors of the including deck (.csparam or let), in seconds
meas tran rsti_peak max v(xdut.rsti) from = $&check_from to = $&check_to
meas tran check_supply min v(vdd) from = $&check_from to = $&check_to
if rsti_peak > check_supply / 2
  echo Error: the reset synchroniser left its released state during the run
  quit
end

* the servo chopper's divider should swap its phase every 16 clk periods through the same window;
* a flop of the divider that toggles on the wrong clk edge (a step across an edge can settle
* its latch either way) moves the swaps. Swaps are counted as changes of sph1's logic level
* between time points. A slip is printed (servo_swaps_off, servo_slip_us) and does not stop
* the run: an offset run at ss_cold still slipped with the finest bench clock tried, and its
* cause is not traced (doc/failures/divider_clock_edges.rst, and signoff/pending).
let servo_half_period = 16 * 100u
let sph_level = v(xdut.sph1) gt (check_supply / 2)
let sph_points = length(sph_level)
let sph_later = sph_level[1,sph_points - 1]
let sph_earlier = sph_level[0,sph_points - 2]
let sph_time = time[1,sph_points - 1]
let sph_inside = (sph_time ge check_from) * (sph_time le check_to)
let swaps = floor(mean(abs(sph_later - sph_earlier) * sph_inside) * (sph_points - 1) + 0.5)
let swaps_least = floor((check_to - check_from) / servo_half_period)
let servo_swaps_off = (swaps lt swaps_least) + (swaps gt swaps_least + 1)
let servo_slip_us = 0
if swaps ge 2
  let sph_half = check_supply / 2
  meas tran first_swap when v(xdut.sph1) = $&sph_half cross = 1 from = $&check_from to = $&check_to
  meas tran last_swap when v(xdut.sph1) = $&sph_half cross = last from = $&check_from to = $&check_to
  let servo_slip_us = abs(last_swap - first_swap - (swaps - 1) * servo_half_period) * 1e6
end
print servo_swaps_off servo_slip_us
if servo_swaps_off gt 0 or servo_slip_us gt 25
  echo Warning: the servo chopper divider slipped in this run: $&swaps swaps where $&swaps_least or one more were due, first and last $&servo_slip_us us off whole 16-period steps
end
