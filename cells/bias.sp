* Bias distribution from the 250 nA bench current
.subckt bias ibias vocm vcmi in_ota1 in_ota2 ip_ota1 ip_ota2 ip_cmfb1 ip_cmfb2 ip_int in_srv ip_srv vdd vss

* reference diode, 250 nA
* Every nfet mirror finger is w=2 l=8 (50 nA) and every pfet finger w=4 l=8 (50 nA), so ratios
* are finger counts and narrow-width shifts cancel.
Xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* sinks, 100 nA each
Xsink_ota1 in_ota1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xsink_ota2 in_ota2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xsink_srv in_srv ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* pfet reference, 100 nA
Xsink_p pref ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* w=8 keeps vsg near 1 V, so the sources stay saturated down to 1.62 V
Xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* sources, 100 nA each
Xsrc_ota1 ip_ota1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xsrc_ota2 ip_ota2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xsrc_cmfb1 ip_cmfb1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xsrc_cmfb2 ip_cmfb2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xsrc_int ip_int pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* servo source, a copy of the reference like the other sources (about 100 nA); a 3.5 um finger
* against the reference's 4 um ones gave 1.2 times the current at 0 C and 1.06 times at 70 C
Xsrc_srv ip_srv pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input common mode, about 0.4 V
* An lvt diode at 50 nA tracks the slow corner's higher pair threshold in the safe direction.
Xsrc_cmi vcmi pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmi vcmi vcmi vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output common mode, vdd/2
* Two equal pfet diodes, each in its own well, split the supply exactly in half.
* w/l of 1/4 keeps the stack current between about 0.1 nA (ss, 0 C) and 30 nA (ff, 70 C).
Xhalf_top vocm vocm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhalf_bot vss vss vocm vocm sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdecouple vocm vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* wire loads
Cw_pref pref vss 20f
Cw_ibias ibias vss 20f
Cw_vcmi vcmi vss 60f
Cw_vocm vocm vss 60f
.ends bias
