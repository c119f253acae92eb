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

* pseudo-resistors to vcmi
* Each pair of diode-connected pfets shares one well tied to the mid node, so every
* junction sits at zero bias. Small-signal resistance is above 10 Gohm at every corner.
Xprp_a vgp prp_mid prp_mid prp_mid sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xprp_b vcmi prp_mid prp_mid prp_mid sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xprn_a vgn prn_mid prn_mid prn_mid sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xprn_b vcmi prn_mid prn_mid prn_mid sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input CM reset to vcmi
* The pseudo-resistors need seconds to pull vgp and vgn down from where the supply ramp
* leaves them (0.94 V at tt), and the OTA tail has no headroom until they do. Both ends of
* each switch sit at vcmi in operation, so the open switch leaks nothing across it.
Xrst_gp vgp rsti vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrst_gn vgn rsti vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MIM bottom plates, 2 % of each capacitor
Cbp_cinp cinp vss 240f
Cbp_cinn cinn vss 240f
Cbp_cfbp cfbp vss 2.4f
Cbp_cfbn cfbn vss 2.4f
Cbp_chpp vap vss 2.4f
Cbp_chpn van vss 2.4f

* wire loads
* vgp and vgn carry the top-plate strapping of a 10 x 10 unit array (about 150 fF) and
* a 300 um run to the OTA pair (about 100 fF).
Cw_vgp vgp vss 250f
Cw_vgn vgn vss 250f
Cw_cinp cinp vss 10f
Cw_cinn cinn vss 10f
Cw_cfbp cfbp vss 5f
Cw_cfbn cfbn vss 5f
Cw_vap vap vss 20f
Cw_van van vss 20f
Cw_prp prp_mid vss 1f
Cw_prn prn_mid vss 1f
.ends modulator
