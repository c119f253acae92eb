* Tian's return ratio from the voltage and current injections, and its margin at the last
* 0 dB crossing
let loop_gain = -1 / (1 - 1 / (2 * (probe_v * node_i - node_v * probe_i) + node_v + probe_i))
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
let loop_peak_db = vecmax(loop_db)
print loop_peak_db
* A loop whose gain stays below one over the whole sweep has no crossing to take a margin at
* and cannot oscillate; its margin is printed as 180 degrees.
if loop_peak_db < 0
  echo Note: the loop gain stays below 0 dB from 10 uHz to 100 MHz, so the loop has no crossing
  let $figure = 180
else
  meas ac crossing_hz when loop_db = 0 fall = last
  meas ac crossing_phase find loop_phase at = $&crossing_hz
  * cph starts wherever the lowest frequency puts it, so the margin is the crossing phase's
  * distance from -180 degrees, taken modulo 360
  let crossing_wrapped = crossing_phase - 360 * floor((crossing_phase + 180) / 360)
  let $figure = 180 - abs(crossing_wrapped)
end
print $figure
