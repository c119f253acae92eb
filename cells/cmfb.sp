* Differential-difference-pair common-mode feedback
.subckt cmfb inp inn ref ctrl ip vdd vss

* tail bias, 100 nA in, 50 nA per tail
* m=2 rather than w=4 keeps the tails on the diode at ss and ff (the kit threshold shift depends on w).
Xbias ip ip vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Xtail_p tail_p ip vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_n tail_n ip vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sensing pairs, lvt so the tails stay saturated at vocm = 0.81 V
* Input-side drains go straight to vdd, so a high input cannot push its device into triode.
Xsp vdd inp sp_s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrp ctrl ref rp_s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsn vdd inn sn_s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrn ctrl ref rn_s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* source degeneration, about 0.15 V drop at balance
Xrsp_0 sp_s rsp_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=400
Xrsp_1 rsp_1 tail_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=400
Xrrp_0 rp_s rrp_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=400
Xrrp_1 rrp_1 tail_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=400
Xrsn_0 sn_s rsn_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=400
Xrsn_1 rsn_1 tail_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=400
Xrrn_0 rn_s rrn_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=400
Xrrn_1 rrn_1 tail_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=400

* ctrl diode, 50 nA at balance
Xctrl ctrl ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
Cw_ctrl ctrl vss 20f
Cw_ip ip vss 10f
Cw_tail_p tail_p vss 10f
Cw_tail_n tail_n vss 10f
.ends cmfb
