* Four-switch CMOS chopper
.subckt chopper ap an bp bn ph1 ph1b ph2 ph2b vdd vss

* Low-Vt devices are needed because at ss, 1.62 V, 0 C a standard-Vt gate still has
* more than 100 kohm at mid-supply. w=2.5 keeps Ron below 5 kohm there, and with
* l=0.35 on the pfet the two channel charges cancel near vdd/2.

* phase 1, straight
Xn1 ap ph1 bp vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xp1 ap ph1b bp vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xn2 an ph1 bn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xp2 an ph1b bn vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58

* phase 2, crossed
Xn3 ap ph2 bn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xp3 ap ph2b bn vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xn4 an ph2 bp vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xp4 an ph2b bp vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends chopper
