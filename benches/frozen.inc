* Frozen-chopper set-up: clk held, rst low, the reset synchroniser released
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
* The other frozen phase is reached with alterparam clock_high=0 and reset, which also
* moves the starting point. The pulse is flat and only serves a chopped run that alters it.
Vclk clk_src 0 dc {vdd * clock_high} pulse({vdd} {vdd} 0 1u 1u 1 2)
Vrst rst 0 0
.param clock_high=1
Vrange range 0 {range_level}

* With the clock held the reset synchroniser is bistable, and ngspice keeps .nodeset only
* while its first Newton pass runs. released.inc names the released operating point of each
* corner, at its own supply and temperature and at both ends of both ranges, for each range and
* clock level, and the first pass gets enough iterations to converge from it.
.include released.inc
.option itl1=5000

* If the first pass still fails, short spice3 gmin stepping fails fast and ngspice falls back
* to its transient .op, which starts from the nodesets and so keeps the synchroniser released.
* Dynamic gmin stepping would converge instead, but from zero, with the synchroniser set.
.option gminsteps=3 gminfactor=10
