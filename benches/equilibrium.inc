* Chopped set-up started at the servo's operating point
* rst stays low: the reset state would clear the servo, whose time constant (318 ms in EEG)
* no 7 ms window can wait out. Instead the run starts from the stored state that the servo
* holds in chopped operation, found by the search in equilibrium_search.inc. With held=1
* the same set-up starts in reset instead, released on the first clk edge: rst falls a quarter
* period before it, clear of the edge (as in chopping.inc).
.param period=100u clock_start={period / 2}
.param preset=0 settled=0 servo_cm=0.4 servo_ground=0.4 ground_offset=0 gate_level=0.4 held=0
+ clock_high=0
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
.include clock.inc
Vrst rst 0 pwl(0 {held * vdd} {clock_start - period / 4} {held * vdd} {clock_start - period / 4 + edge} 0)
Vrange range 0 {range_level}
.include released.inc

* Short spice3 gmin stepping fails fast here, and ngspice then finds the .op by its transient
* fallback, which starts from the nodesets and so keeps the synchroniser released. Dynamic
* gmin stepping would converge instead, but from zero, with the synchroniser set.
.option gminsteps=3 gminfactor=10
* That fallback ignores the .ic below, and with mismatch at ss_cold it started a run with the
* outputs at 50 mV and the servo preset lost. Started from the .ic, the first pass converges
* given enough iterations, as in the frozen benches.
.option itl1=5000
* KLU solves these chopped runs about a quarter faster than the default solver, and agreed
* with it to a few nV at the output. It breaks .noise, which only the frozen benches run.
.option klu

* stored state: outputs at the servo's null, stage nodes at their common mode, OTA gates at
* vcmi where the chip holds them, servo output at the preset, and its virtual grounds at their
* reference, apart by what the servo amplifier's offset and gain need (ground_offset), so the
* servo output does not step when the run starts
.ic v(outp)={vdd / 2 + settled / 2} v(outn)={vdd / 2 - settled / 2}
+ v(xdut.xp)={vdd / 2} v(xdut.xn)={vdd / 2} v(xdut.yp)={vdd / 2} v(xdut.yn)={vdd / 2}
+ v(xdut.xcore.vgp)={gate_level} v(xdut.xcore.vgn)={gate_level}
+ v(xdut.vsp)={servo_cm + preset / 2} v(xdut.vsn)={servo_cm - preset / 2}
+ v(xdut.xservo.vgp)={servo_ground + ground_offset / 2} v(xdut.xservo.vgn)={servo_ground - ground_offset / 2}
* the reset synchroniser released, as it stays once the circuit runs
+ v(xdut.xctrl.sync1)={held * vdd} v(xdut.xctrl.sync2)={held * vdd} v(xdut.rsti)={held * vdd}
+ v(xdut.rstib)={(1 - held) * vdd}

* servo chopper divider at the count it leaves reset with, outputs and both latches of each flop
.ic v(xdut.xctrl.div1)=0 v(xdut.xctrl.div1n)={vdd} v(xdut.xctrl.xdiv1.a_1847_47#)=0
+ v(xdut.xctrl.xdiv1.a_1283_21#)={vdd} v(xdut.xctrl.xdiv1.a_1108_47#)=0
+ v(xdut.xctrl.xdiv1.a_761_289#)=0 v(xdut.xctrl.xdiv1.a_543_47#)={vdd}
.ic v(xdut.xctrl.div2)=0 v(xdut.xctrl.div2n)={vdd} v(xdut.xctrl.xdiv2.a_1847_47#)=0
+ v(xdut.xctrl.xdiv2.a_1283_21#)={vdd} v(xdut.xctrl.xdiv2.a_1108_47#)=0
+ v(xdut.xctrl.xdiv2.a_761_289#)=0 v(xdut.xctrl.xdiv2.a_543_47#)={vdd}
.ic v(xdut.xctrl.div3)=0 v(xdut.xctrl.div3n)={vdd} v(xdut.xctrl.xdiv3.a_1847_47#)=0
+ v(xdut.xctrl.xdiv3.a_1283_21#)={vdd} v(xdut.xctrl.xdiv3.a_1108_47#)=0
+ v(xdut.xctrl.xdiv3.a_761_289#)=0 v(xdut.xctrl.xdiv3.a_543_47#)={vdd}
.ic v(xdut.xctrl.div4)=0 v(xdut.xctrl.div4n)={vdd} v(xdut.xctrl.xdiv4.a_1847_47#)=0
+ v(xdut.xctrl.xdiv4.a_1283_21#)={vdd} v(xdut.xctrl.xdiv4.a_1108_47#)=0
+ v(xdut.xctrl.xdiv4.a_761_289#)=0 v(xdut.xctrl.xdiv4.a_543_47#)={vdd}
.ic v(xdut.xctrl.div5)=0 v(xdut.xctrl.div5n)={vdd} v(xdut.xctrl.xdiv5.a_1847_47#)=0
+ v(xdut.xctrl.xdiv5.a_1283_21#)={vdd} v(xdut.xctrl.xdiv5.a_1108_47#)=0
+ v(xdut.xctrl.xdiv5.a_761_289#)=0 v(xdut.xctrl.xdiv5.a_543_47#)={vdd}
