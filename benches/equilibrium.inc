* Chopped set-up started at the servo's operating point
* rst stays low: the reset state would clear the servo, whose time constant (318 ms in EEG)
* no 7 ms window can wait out. Instead the run starts from the stored state that the servo
* holds in chopped operation, found by the search in equilibrium_search.inc.
.param period=100u edge=100n
.param preset=0 settled=0 servo_cm=0.4 servo_ground=0.4 clock_high=0
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vclk clk_src 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
Vrst rst 0 0
Vrange range 0 {range_level}
.include released.inc

* Short spice3 gmin stepping fails fast here, and ngspice then finds the .op by its transient
* fallback, which starts from the nodesets and so keeps the synchroniser released. Dynamic
* gmin stepping would converge instead, but from zero, with the synchroniser set.
.option gminsteps=3 gminfactor=10

* stored state: outputs at the servo's null, stage nodes at their common mode, servo output
* at the preset and its virtual grounds at their reference
.ic v(outp)={vdd / 2 + settled / 2} v(outn)={vdd / 2 - settled / 2}
+ v(xdut.xp)={vdd / 2} v(xdut.xn)={vdd / 2} v(xdut.yp)={vdd / 2} v(xdut.yn)={vdd / 2}
+ v(xdut.vsp)={servo_cm + preset / 2} v(xdut.vsn)={servo_cm - preset / 2}
+ v(xdut.xservo.vgp)={servo_ground} v(xdut.xservo.vgn)={servo_ground}
* the reset synchroniser released, as it stays once the circuit runs
+ v(xdut.xctrl.sync1)=0 v(xdut.xctrl.sync2)=0 v(xdut.rsti)=0 v(xdut.rstib)={vdd}
