* worst switch gate against its rail, printed as gate_rail_mv
let supply = v(vdd)
let worst = 0
foreach net ph1 ph1b ph2 ph2b sph1 sph1b sph2 sph2b rsti rstib rng rngb
  let level_now = v(xdut.$net)
  let distance = (supply - abs(2 * level_now - supply)) / 2
  if distance > worst
    let worst = distance
  end
end
let gate_rail_mv = worst * 1000
print gate_rail_mv

* common mode of the OTA gates against their reference
let gate_cm_mv = abs((v(xdut.xcore.vgp) + v(xdut.xcore.vgn)) / 2 - v(xdut.vcmi)) * 1000
print gate_cm_mv
if v(xdut.rsti) > supply / 2
  echo Error: the reset synchroniser is not in its released state
  quit
end
if abs(v(outp) + v(outn) - supply) > 0.4
  echo Error: the output common mode is more than 0.2 V from vdd/2
  quit
end
