* Frozen-chopper set-up: clk held, rst low, the reset synchroniser released
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
* The pulse is flat and only serves a chopped run that alters it.
Vclk clk_src 0 dc {vdd} pulse({vdd} {vdd} 0 1u 1u 1 2)
Vrst rst 0 0
Vrange range 0 {range_level}

* Both flops of the synchroniser are bistable with the clock held, so the .op is pointed at the
* released state.
.nodeset v(xdut.xctrl.sync1)=0 v(xdut.xctrl.sync2)=0
