OTA gates left high by the supply ramp
======================================

The start-up bench ramps the supply from 0 V in 100 us with rst held and looks at the outputs
3 ms later. In the first cut the output common mode was 172 mV above vdd/2 at tt and 537 mV
off at ss_cold. The ramp carries vgp and vgn up through Cin to about 0.94 V, and the
pseudo-resistors, above 10 Gohm, need seconds to bring them back to vcmi (0.41 V). Until then
the OTA's pfet tail sits 70 mV below vdd with no headroom, the input pair starves, and the
first-stage outputs drift low (0.59 V at 3 ms) while the integrator's common mode drifts high.

The modulator now has a reset switch from each gate to vcmi, held on by rsti, so the gates
start from vcmi when reset is released. The figure after the fix is in the start-up row of
the README's results.
