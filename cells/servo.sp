* Gm-C DC servo with current divider and active integrator
.subckt servo outp outn vsp vsn vcmi rsti rstib rng rngb sph1 sph1b sph2 sph2b
+ cmn_out cmn_in cml_out cml_in in_srv ip_srv vdd vss

* pfet bias from in_srv, 4 units of 25 nA
Xpb in_srv in_srv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* core tail chain from ip_srv, 100 nA / 12 / 11 / 10 = 77 pA (tt)
* Unit devices (w=2 l=8) throughout, so gm_s follows the bias current and the
* ratios, not a threshold voltage. The diodes are m= copies of the unit, because the
* kit scales its corner threshold shift with a device's total width, and a
* multi-finger diode drifted 1.45 times against its single-finger mirror over
* the corners. mult= gives the copies the mismatch of that many units.
* The nfet steps are cascoded by stacked diodes, which hold each output's lower drain at
* its diode's voltage: uncascoded, an output one pfet diode below vdd gained about 3.5 %
* from 1.62 to 1.98 V, and the chain 9.7 %.
Xnbc ip_srv ip_srv nbm vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 mult=12
Xnb nbm nbm vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 mult=12
Xn1 n1m nbm vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1c p1 ip_srv n1m vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=11 mult=11
Xp1u n2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2c n2 n2 n2m vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
Xn2 n2m n2m vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
Xn2u n2um n2m vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2uc p2 n2 n2um vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2_tail ctail p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input chopper, sph1 straight, sph2 crossed
* Minimum transmission gates: the gates carry no DC current, and each gate node has one
* switch opening and one closing at a swap, so their channel charges cancel to first order.
Xgin_n1 outp sph1 gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgin_p1 outp sph1b gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgin_n2 outn sph1 gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgin_p2 outn sph1b gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgin_n3 outp sph2 gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgin_p3 outp sph2b gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgin_n4 outn sph2 gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgin_p4 outn sph2b gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sensing pair, deep weak inversion at 38 pA per side (tt)
* Its offset is chopped, so the pair is small: about 0.1 pF of gate per side keeps the
* charge that a swap moves between outp and outn small. W/L stays 8 for a low |Vgs|. The
* bulk is tied to the tail node, because with the bulk at vdd the body effect leaves the
* tail source under 0.1 V of headroom at 1.62 V.
Xcore_p dp gp ctail ctail sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xcore_n dn gn ctail ctail sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* core loads, set by the Gm output CM loop
Xload_p dp cml_in vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
Xload_n dn cml_in vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* output chopper into the divider, sph1 straight, sph2 crossed
* nfets alone, since dp, dn, ep and en sit near the dump level (0.35 to 0.46 V). As at the
* input, each node sees one switch open and one close at a swap.
Xgout_1 dp sph1 ep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgout_2 dn sph1 en vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgout_3 dp sph2 en vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgout_4 dn sph2 ep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current divider, 10 (rng = 0) or 100 (rng = 1)
* Common-gate ladder of w=1 l=20 units. Its terminals (dump and the virtual
* grounds) sit at about the same voltage, so the split follows the W/L ratios
* in either current direction. Every branch is made of single-finger units (m=
* copies and series stacks), as the chain's diodes are: with a 9 um shunt against
* the 1 um signal branch, the kit's width-scaled corner shift moved the split by
* 0.93 to 1.08 between ss and ff. The shunts' drain areas are those of the shared
* diffusions of a drawn multi-finger device.
* At 70 C the junction leakage of the virtual grounds and of the 1/100 chain
* flows through that chain, and near its saturation current the chain turns the
* amplifier offset and its own mismatch into a servo null of several mV in ECG
* (doc/failures/servo_null.rst). So the chain is drawn as one stack with
* uncontacted diffusions between its gates (w x 0.28 um each, half given to each
* side below), and Xecg5 shares its virtual-ground diffusion with Xeeg.
Xsh0_p ep vgd dump vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.161 as=0.161 pd=1.43 ps=1.43 m=9 mult=9
Xeeg_p ep geeg vgp vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xser_p ep gecg n1_p vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.145 as=0.29 pd=1.29 ps=2.58 m=2 mult=2
Xsh1a_p n1_p vgd s1_p vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.058 as=0.14 pd=0.46 ps=0.28 m=9 mult=9
Xsh1b_p s1_p vgd s2_p vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0.14 pd=0.28 ps=0.28 m=9 mult=9
Xsh1c_p s2_p vgd s3_p vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0.14 pd=0.28 ps=0.28 m=9 mult=9
Xsh1d_p s3_p vgd s4_p vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0.14 pd=0.28 ps=0.28 m=9 mult=9
Xsh1e_p s4_p vgd dump vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0.058 pd=0.28 ps=0.46 m=9 mult=9
Xecg1_p n1_p gecg c1_p vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.14 pd=2.58 ps=0.28
Xecg2_p c1_p gecg c2_p vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0.14 pd=0.28 ps=0.28
Xecg3_p c2_p gecg c3_p vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0.14 pd=0.28 ps=0.28
Xecg4_p c3_p gecg c4_p vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0.14 pd=0.28 ps=0.28
Xecg5_p c4_p gecg vgp vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0 pd=0.28 ps=0
Xsh0_n en vgd dump vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.161 as=0.161 pd=1.43 ps=1.43 m=9 mult=9
Xeeg_n en geeg vgn vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xser_n en gecg n1_n vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.145 as=0.29 pd=1.29 ps=2.58 m=2 mult=2
Xsh1a_n n1_n vgd s1_n vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.058 as=0.14 pd=0.46 ps=0.28 m=9 mult=9
Xsh1b_n s1_n vgd s2_n vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0.14 pd=0.28 ps=0.28 m=9 mult=9
Xsh1c_n s2_n vgd s3_n vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0.14 pd=0.28 ps=0.28 m=9 mult=9
Xsh1d_n s3_n vgd s4_n vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0.14 pd=0.28 ps=0.28 m=9 mult=9
Xsh1e_n s4_n vgd dump vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0.058 pd=0.28 ps=0.46 m=9 mult=9
Xecg1_n n1_n gecg c1_n vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.14 pd=2.58 ps=0.28
Xecg2_n c1_n gecg c2_n vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0.14 pd=0.28 ps=0.28
Xecg3_n c2_n gecg c3_n vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0.14 pd=0.28 ps=0.28
Xecg4_n c3_n gecg c4_n vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0.14 pd=0.28 ps=0.28
Xecg5_n c4_n gecg vgn vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.14 as=0 pd=0.28 ps=0

* divider gate and dump reference
* The replica diode sets the ladder gate so the ladder saturates at about
* 1/8 of the tail current, which keeps its output conductance low.
Xp2_rep vgd p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrep vgd vgd dump vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xpb_dump dump in_srv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdump dump dump vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* range select on the ladder gates
* Long channels keep the off-state leakage well below the 77 pA (tt) that holds vgd.
Xsel_eeg_n vgd rngb geeg vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_eeg_p vgd rng geeg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoff_eeg geeg rng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_ecg_n vgd rng gecg vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel_ecg_p vgd rngb gecg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoff_ecg gecg rngb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gm output CM loop: dp, dn against dump
* The loop holds the divider inputs at the dump level and the ladder then
* holds the virtual grounds there. Sensing the virtual grounds instead fails
* at 70 C with rng = 1, where their junction leakage exceeds what the 1/100
* branch can carry and the loop drives dp into saturation.
* The diode output keeps the cml pole (estimated near 400 Hz) well above the
* dp pole (about 10 Hz) at a loop gain of about 4. A high-gain mirror load
* here oscillated near 800 Hz.
Xp1_ta ta p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_tb tb p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcma_sig vss dp ta ta sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcma_ref cml_out dump ta ta sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmb_sig vss dn tb tb sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmb_ref cml_out dump tb tb sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sized so the loads match the core current at balance (ratio about 18)
Xcml cml_out cml_out vss vss sky130_fd_pr__nfet_01v8 w=144 l=2 nf=12 ad=20.88 as=24.36 pd=147.5 ps=172.1

* integrator amplifier, pfet pair at 100 nA per side
* The current is set by recovery after each CHhp swap, not by gain. A wide
* pair keeps |Vgs| low, because the tail runs out of headroom at 1.62 V
* with the virtual grounds near 0.5 V. The amplifier offset reaches the servo
* input through the ladder output conductance, about 1.3x with rng = 1 and
* several times that at 70 C, so the pair is large (1536 um2 per side). The
* loads stay as they were: twice their area put the pole of their gates at cmn
* next to the CMFB crossing (pm_cm 35 degrees at ff_hot).
Xpb_amp atail in_srv vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
Xamp_p vsp vgp atail atail sky130_fd_pr__pfet_01v8 w=384 l=4 nf=32 ad=55.7 as=57.4 pd=393 ps=405
Xamp_n vsn vgn atail atail sky130_fd_pr__pfet_01v8 w=384 l=4 nf=32 ad=55.7 as=57.4 pd=393 ps=405
Xamp_load_p vsp cmn_in vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
Xamp_load_n vsn cmn_in vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* output CMFB: vsp, vsn against vcmi
Xpb_cc tc in_srv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb_cd td in_srv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmc_sig vss vsp tc vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmc_ref cmn_out vcmi tc vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmd_sig vss vsn td vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmd_ref cmn_out vcmi td vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmn cmn_out cmn_out vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* integrating capacitors, 50 pF per side, middle plate on the virtual ground
Xcs1_p vgp vsp sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xcs2_p vsp vgp sky130_fd_pr__cap_mim_m3_2 w=111.65 l=111.65
Cbot_p vsp vss 1p
Xcs1_n vgn vsn sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65
Xcs2_n vsn vgn sky130_fd_pr__cap_mim_m3_2 w=111.65 l=111.65
Cbot_n vsn vss 1p

* common-mode compensation, 6 pF per side
* In common mode Cs only reaches the floating virtual grounds, so the outputs carry little
* capacitance, and the CMFB loop crossed near 60 kHz, next to the pole of the load gates at
* cmn (34 degrees at tt). These caps bring the crossing down to about 18 kHz.
Xcc_p vsp vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55
Xcc_n vsn vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* reset switches
* The virtual-ground switches see almost no voltage when open, so their
* subthreshold leakage into the pA nodes stays small. Xrst_gg shares its two
* diffusions with Xrst_gp and Xrst_gn, to keep junction leakage off the
* virtual grounds.
Xrst_gp vgp rsti dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrst_gn vgn rsti dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrst_gg vgp rsti vgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0 as=0 pd=0 ps=0
Xrst_on vsp rsti vsn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrst_op vsp rstib vsn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
* vsp/vsn run to the modulator
Cw_vsp vsp vss 20f
Cw_vsn vsn vss 20f
Cw_vgp vgp vss 5f
Cw_vgn vgn vss 5f
Cw_gp gp vss 5f
Cw_gn gn vss 5f
Cw_dp dp vss 5f
Cw_dn dn vss 5f
Cw_ep ep vss 5f
Cw_en en vss 5f
Cw_dump dump vss 10f
Cw_vgd vgd vss 5f
Cw_ctail ctail vss 3f
Cw_cml cml_out vss 5f
Cw_cmn cmn_out vss 3f
Cw_atail atail vss 3f
.ends servo
