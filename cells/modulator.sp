* Input modulator with chopped feedback and servo injection
.subckt modulator inp inn vgp vgn outp outn vsp vsn vap van vcmi ph1 ph1b ph2 ph2b rsti vdd vss

* input chopper, ph1 puts inp on the vgp side
Xchin inp inn cinp cinn ph1 ph1b ph2 ph2b vdd vss chopper

* input capacitors, 100 units per side
* m=100 with mult=100 keeps the unit geometry and scales the mismatch term to the whole array.
Xcinp vgp cinp sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=100 mult=100
Xcinn vgn cinn sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=100 mult=100

* feedback chopper, ph1 puts outp on the vgp side
Xchfb outp outn cfbp cfbn ph1 ph1b ph2 ph2b vdd vss chopper

* feedback capacitors, one unit
Xcfbp vgp cfbp sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
Xcfbn vgn cfbn sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* servo chopper, ph1 connects vsp to vap
Xchhp vsp vsn vap van ph1 ph1b ph2 ph2b vdd vss chopper

* servo injection capacitors, one unit
Xchpp vgp vap sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
Xchpn vgn van sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* gate bias elements and input CM reset, in an isolated p-well tied to vcmi
* Every junction on vgp and vgn then sits at zero bias. A reverse-biased diffusion leaks about
* 75 fA at 70 C, fifteen times what the gate common mode can take through Tohm elements.
* Each element and its reset switch are drawn as two gates on one shared drain diffusion,
* the gate node, which is the smallest junction we can put there.
Xgp vgp gate_bias vcmi vcmi sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.0725 as=0.145 pd=0.79 ps=1.58
Xgn vgn gate_bias vcmi vcmi sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.0725 as=0.145 pd=0.79 ps=1.58
* The supply ramp leaves vgp and vgn near 0.94 V, and the OTA tail has no headroom until they
* come down, so rsti ties them to vcmi.
Xrst_gp vgp rsti vcmi vcmi sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.0725 as=0.145 pd=0.79 ps=1.58
Xrst_gn vgn rsti vcmi vcmi sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.0725 as=0.145 pd=0.79 ps=1.58

* element gate bias
* A few pA from the vcmi diode run the wide replica, so the elements conduct at a fixed
* fraction of its current density. A follower sets the replica's gate from its drain, so the
* drain stays saturated whatever the sign of Vgs (about -0.13 V at ff_hot).
Xgb_sink_0 gb_ref vcmi gb_sink_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgb_sink_1 gb_sink_1 vcmi gb_sink_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgb_sink_2 gb_sink_2 vcmi gb_sink_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgb_sink_3 gb_sink_3 vcmi vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgb_diode gb_ref gb_ref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
Xgb_source gb_drain gb_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xgb_replica gb_drain gate_bias vcmi vcmi sky130_fd_pr__nfet_01v8 w=75 l=0.5 nf=15 ad=10.15 as=10.875 pd=79.3 ps=84.7
Xgb_follower vdd gb_drain gate_bias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgb_follower_sink gate_bias vcmi vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends modulator
