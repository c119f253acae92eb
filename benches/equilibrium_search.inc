* Search for the servo's chopped operating point, three runs at most
* The frozen .op closes the DC loop through the auxiliary pair, which drives the servo's input
* to its own null (its Gm offset and leakage). In chopped operation the servo settles where
* the mean output equals that null, so two short chopped runs at two presets give the slope
* of mean output against preset, and the preset that puts the mean output on the null.
* Values are kept in variables, because reset drops the vectors.
op
* a second .op leaves the false state of the common-mode loops (see ac.inc)
op
if v(xdut.rsti) > v(vdd) / 2
  echo Error: the reset synchroniser is not in its released state
  quit
end
let null = v(outp) - v(outn)
let cm_now = (v(xdut.vsp) + v(xdut.vsn)) / 2
let ground_now = (v(xdut.xservo.vgp) + v(xdut.xservo.vgn)) / 2
set null_value = $&null
echo servo null $null_value V
alterparam settled = $&null
alterparam servo_cm = $&cm_now
alterparam servo_ground = $&ground_now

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
let slope = (second_mean - $first_value) / 0.1
let preset_found = ($null_value - $first_value) / slope
echo servo preset $&preset_found V, slope $&slope
alterparam preset = $&preset_found
reset
