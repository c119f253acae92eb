* Tian's return ratio from the voltage and current injections, and its margin at the last
* 0 dB crossing
let loop_gain = -1 / (1 - 1 / (2 * (probe_v * node_i - node_v * probe_i) + node_v + probe_i))
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac crossing_hz when loop_db = 0 fall = last
meas ac crossing_phase find loop_phase at = $&crossing_hz
let $figure = 180 + crossing_phase
print $figure
