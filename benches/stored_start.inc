* a chopped run must start from the stored state of equilibrium.inc, outputs at their common mode
if abs(v(outp)[0] + v(outn)[0] - v(vdd)[0]) > 0.02
  echo Error: the chopped run did not start from its stored state
  quit
end
