* Search for the servo's chopped operating point, three runs at most
* The frozen .op closes the DC loop through the auxiliary pair, which drives the servo's input
* to its own null (its Gm offset and leakage). In chopped operation the servo settles where
* the mean output equals that null, so two short chopped runs at two presets give the slope
* of mean output against preset, and the preset that puts the mean output on the null.
op
if v(xdut.rsti) > v(vdd) / 2
  echo Error: the reset synchroniser is not in its released state
  quit
end
let null = v(outp) - v(outn)
let cm_now = (v(xdut.vsp) + v(xdut.vsn)) / 2
let ground_now = (v(xdut.xservo.vgp) + v(xdut.xservo.vgn)) / 2
echo servo null $&null V
alterparam settled = $&null
alterparam servo_cm = $&cm_now
alterparam servo_ground = $&ground_now

let search_preset = 0
foreach step 1 2
  alterparam preset = $&search_preset
  reset
  tran 0.5u 4.05m 0 2u
  let output = v(outp) - v(outn)
  meas tran search_mean avg output from = 2.05m to = 4.05m
  if $step = 1
    let first_mean = search_mean
    let search_preset = 0.1
  else
    let slope = (search_mean - first_mean) / 0.1
  end
end
let preset_found = (null - first_mean) / slope
echo servo preset $&preset_found V, slope $&slope
alterparam preset = $&preset_found
reset
