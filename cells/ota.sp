* Folded-cascode OTA with auxiliary pair
.subckt ota vgp vgn vap van xp xn cmc in_ota1 in_ota2 ip_ota1 ip_ota2 vdd vss

* bias diodes
* One pfet unit (w=2 l=4, 100 nA) sets the tail, the aux tails and the fixed top sources.
Xbias_p in_ota1 in_ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vcp diode, narrow and long so the top sources keep about 0.2 V
Xbias_cp in_ota2 in_ota2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink unit, four l=20 in series for a high overdrive at 100 nA
Xbias_n_0 ip_ota1 ip_ota1 bias_n_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbias_n_1 bias_n_1 ip_ota1 bias_n_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbias_n_2 bias_n_2 ip_ota1 bias_n_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbias_n_3 bias_n_3 ip_ota1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* vcn: a longer stack puts the fold nodes about 0.1 V above the sink saturation voltage
Xbias_cn_0 ip_ota2 ip_ota2 bias_cn_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbias_cn_1 bias_cn_1 ip_ota2 bias_cn_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbias_cn_2 bias_cn_2 ip_ota2 bias_cn_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbias_cn_3 bias_cn_3 ip_ota2 bias_cn_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbias_cn_4 bias_cn_4 ip_ota2 bias_cn_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbias_cn_5 bias_cn_5 ip_ota2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair, weak inversion, bulk on the common source
* the vgp device folds into the xn branch, so vgp above vgn drives xp up
Xin_p fn vgp tail tail sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=58 as=72.5 pd=402.32 ps=502.9
Xin_n fp vgn tail tail sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=58 as=72.5 pd=402.32 ps=502.9
Xtail tail in_ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* auxiliary pair
* lvt devices with bulk at vdd keep the aux sources below vdd - 0.3 V with the gate at vcmi + 0.3 V
Xaux_p fn vap aux_sp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xaux_n fp van aux_sn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* aux tails, two thirds of a unit each
* 67 nA per side keeps the aux pair's own Vsg swing small at the servo's full swing.
Xaux_tp_0 aux_sp in_ota1 aux_tp_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xaux_tp_1 aux_tp_1 in_ota1 aux_tp_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xaux_tp_2 aux_tp_2 in_ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xaux_tn_0 aux_sn in_ota1 aux_tn_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xaux_tn_1 aux_tn_1 in_ota1 aux_tn_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xaux_tn_2 aux_tn_2 in_ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* degeneration, 14 triode lvt pfets between the aux sources
* Driven symmetrically about a fixed common mode, the channel stays linear, and gm_aux
* moves by at most 3 % over +-0.3 V per side. The gates sit at vss for the largest overdrive, and the
* wells on the stack midpoint, so body effect is the same for both halves.
Xdeg_0 aux_sp vss deg_1 deg_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdeg_1 deg_1 vss deg_2 deg_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdeg_2 deg_2 vss deg_3 deg_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdeg_3 deg_3 vss deg_4 deg_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdeg_4 deg_4 vss deg_5 deg_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdeg_5 deg_5 vss deg_6 deg_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdeg_6 deg_6 vss deg_mid deg_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdeg_7 deg_mid vss deg_8 deg_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdeg_8 deg_8 vss deg_9 deg_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdeg_9 deg_9 vss deg_10 deg_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdeg_10 deg_10 vss deg_11 deg_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdeg_11 deg_11 vss deg_12 deg_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdeg_12 deg_12 vss deg_13 deg_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdeg_13 deg_13 vss aux_sn deg_mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* folding sinks, 13 units
* m= rather than nf: the kit scales its corner threshold shift with the total width,
* so a 6.5 um multi-finger device would not track the 0.5 um diode at ss and ff.
* An m= copy shares one mismatch draw, so mult=13 scales that draw to the spread of 13
* units. Without it the sinks set a third of the chopped offset.
Xsink_p_0 fp ip_ota1 sink_p_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=13 mult=13
Xsink_p_1 sink_p_1 ip_ota1 sink_p_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=13 mult=13
Xsink_p_2 sink_p_2 ip_ota1 sink_p_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=13 mult=13
Xsink_p_3 sink_p_3 ip_ota1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=13 mult=13
Xsink_n_0 fn ip_ota1 sink_n_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=13 mult=13
Xsink_n_1 sink_n_1 ip_ota1 sink_n_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=13 mult=13
Xsink_n_2 sink_n_2 ip_ota1 sink_n_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=13 mult=13
Xsink_n_3 sink_n_3 ip_ota1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=13 mult=13

* output cascodes
Xcn_p xp ip_ota2 fp vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcn_n xn ip_ota2 fn vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcp_p xp in_ota2 top_p top_p sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xcp_n xn in_ota2 top_n top_n sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* top sources
* controlled part, 4 x 50 nA from the cmfb ctrl mirror
Xctl_p top_p cmc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xctl_n top_n cmc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* fixed part, two thirds of a unit
Xfix_p_0 top_p in_ota1 fix_p_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xfix_p_1 fix_p_1 in_ota1 fix_p_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xfix_p_2 fix_p_2 in_ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xfix_n_0 top_n in_ota1 fix_n_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xfix_n_1 fix_n_1 in_ota1 fix_n_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xfix_n_2 fix_n_2 in_ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends ota
