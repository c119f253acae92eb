* Miller integrator, second stage
.subckt integrator xp xn outp outn cmc rsti rstib rng rngb ip_int vdd vss

* bias diode
Xbias_n ip_int ip_int vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 10 x ip_int = 1 uA
Xtail tail ip_int vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* input pair
* Moderate inversion keeps Vgs near 0.63 V, so the tail still has about 0.18 V
* at vocm = 0.81 V while the outputs swing down to 0.31 V.
Xpair_p outp xp tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xpair_n outn xn tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* loads, k = 10 mirrors of the cmfb ctrl diode (500 nA per side)
* The whole load follows cmc. A fixed share from a local pfet bias tracked the
* tail worse over corners than the cmfb reference does and left the output CM
* 24 to 48 mV high at tt and ff.
Xload_p outp cmc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
Xload_n outn cmc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* zero-nulling resistors, about 1/gm of the pair
* They move the right-half-plane zero of the Miller capacitor (near 9 kHz) out
* toward the output pole, so the stage stays close to 1/(s Cm) up to 10 kHz.
* res_high_po, 99 kohm: the xhigh_po body model overflows in ngspice's first iterations.
Xrz_p xp mid_p vss sky130_fd_pr__res_high_po w=0.35 l=98.5
Xrz_n xn mid_n vss sky130_fd_pr__res_high_po w=0.35 l=98.5

* Miller capacitors, fixed part 133 pF per side
* The met4 middle plate goes to the input, so the met3 and met5 plates on the
* output shield it and the met3 bottom-plate load lands on the driven node.
Xcm1_p mid_p outp sky130_fd_pr__cap_mim_m3_1 w=182.4 l=182.4
Xcm2_p outp mid_p sky130_fd_pr__cap_mim_m3_2 w=182.4 l=182.4
Cbot_p outp vss 2.67p
Xcm1_n mid_n outn sky130_fd_pr__cap_mim_m3_1 w=182.4 l=182.4
Xcm2_n outn mid_n sky130_fd_pr__cap_mim_m3_2 w=182.4 l=182.4
Cbot_n outn vss 2.67p

* switched part, 67 pF per side, in use for rng = 0
* With rng = 1 the output plate is tied to the input plate, so the idle
* capacitor holds no charge and only its bottom plate loads the input.
Xcs1_p mid_p csw_p sky130_fd_pr__cap_mim_m3_1 w=128.95 l=128.95
Xcs2_p csw_p mid_p sky130_fd_pr__cap_mim_m3_2 w=128.95 l=128.95
Cbot_sw_p csw_p vss 1.33p
Xcs1_n mid_n csw_n sky130_fd_pr__cap_mim_m3_1 w=128.95 l=128.95
Xcs2_n csw_n mid_n sky130_fd_pr__cap_mim_m3_2 w=128.95 l=128.95
Cbot_sw_n csw_n vss 1.33p

* range switches
Xsel_on_np csw_p rngb outp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsel_on_pp csw_p rng outp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsel_on_nn csw_n rngb outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsel_on_pn csw_n rng outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsel_off_np csw_p rng mid_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsel_off_pp csw_p rngb mid_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsel_off_nn csw_n rng mid_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsel_off_pn csw_n rngb mid_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switches
* Sized for the ss corner, where both halves of a gate at mid-rail are only
* just above threshold with vdd = 1.62 V.
Xrst_in_n xp rsti xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrst_in_p xp rstib xn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrst_out_n outp rsti outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrst_out_p outp rstib outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
* outp/outn run to the modulator, servo and cmfb
Cw_outp outp vss 30f
Cw_outn outn vss 30f
Cw_xp xp vss 10f
Cw_xn xn vss 10f
Cw_mid_p mid_p vss 5f
Cw_mid_n mid_n vss 5f
Cw_tail tail vss 3f
Cw_cmc cmc vss 10f
Cw_csw_p csw_p vss 3f
Cw_csw_n csw_n vss 3f
.ends integrator
