* the reset synchroniser must stay released from its release (two clk edges after rst falls) to the
* end of the run
* check_from and check_to are vectors of the including deck (.csparam or let), in seconds
meas tran rsti_peak max v(xdut.rsti) from = $&check_from to = $&check_to
meas tran check_supply min v(vdd) from = $&check_from to = $&check_to
if rsti_peak > check_supply / 2
  echo Error: the reset synchroniser left its released state during the run
  quit
end
