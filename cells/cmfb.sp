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
* source degeneration, about 0.13 V drop at balance
* MOS stacks (cmfb_degen) replace xhigh_po, whose behavioural body model can overflow at the first
* Newton step of the whole amplifier.
Xrsp_0 sp_s rsp_1 vdd vss cmfb_degen
Xrsp_1 rsp_1 tail_p vdd vss cmfb_degen
Xrrp_0 rp_s rrp_1 vdd vss cmfb_degen
Xrrp_1 rrp_1 tail_p vdd vss cmfb_degen
Xrsn_0 sn_s rsn_1 vdd vss cmfb_degen
Xrsn_1 rsn_1 tail_n vdd vss cmfb_degen
Xrrn_0 rn_s rrn_1 vdd vss cmfb_degen
Xrrn_1 rrn_1 tail_n vdd vss cmfb_degen

* ctrl diode, 50 nA at balance
Xctrl ctrl ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmfb

* degeneration element, five triode units in series, about 2.6 Mohm at balance
* Gates at vdd. The native thick-oxide device keeps about 1 V of overdrive, so the resistance rises
* less when the inputs lift the stack, and its low Cox keeps the channel capacitance small. nfet_01v8
* and nfet_01v8_lvt stacks of the same value added about 20 degrees of CM lag at 10 kHz.
* w=0.42 is the minimum width, l=24 is near the longest bin (25.25 um), so five units make an element.
.subckt cmfb_degen top bottom vdd vss
Xunit_0 top vdd mid_1 vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit_1 mid_1 vdd mid_2 vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit_2 mid_2 vdd mid_3 vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit_3 mid_3 vdd mid_4 vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit_4 mid_4 vdd bottom vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cmfb_degen
