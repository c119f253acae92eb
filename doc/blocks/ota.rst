OTA
===

The OTA is a folded cascode with a pfet input pair, built for low white noise
at the 10 kHz chopper frequency rather than for speed. Its outputs xp and xn are
current outputs that feed the virtual grounds of the integrator, so the whole
branch current reaches the Miller capacitors and the output swing stays small.

Design
------

The main pair (pfet_01v8, w=400 l=1, 8 fingers per side) runs at 1.0 uA per side
in deep weak inversion, which gives gm1 of about 20 uS. Its bulk is tied to the
common source node. That lowers Vsg by about 0.12 V and keeps the tail pfet
saturated at ss 1.62 V 0 C, where the tail has only about 0.35 V. The vgp device
folds into the xn branch, so raising vgp above vgn pushes current out of xp.

Each fold node is pulled down by a sink of 1.3 uA, which carries the pair current,
the aux-pair current (67 nA) and the 0.23 uA output branch. The sink sets most of the
noise after the pair. We therefore run it at a high overdrive (each unit is four w=0.5 l=20
devices in series) and accept
a fold node near 0.5 V. With this choice the output can go down to 0.55 V before
a device leaves saturation. That is below the lowest vocm (0.81 V at ss) but above
the 0.35 V first asked for. A lower fold node would need a smaller sink overdrive
and would cost noise.

The top of each output branch has a fixed part (67 nA, from the in_ota1 diode) and a
controlled part of 4 x 50 nA whose gates are cmc. The ctrl mirror of the cmfb is a
pfet_01v8 w=2 l=2 diode, so the controlled devices are w=8 l=2 with nf=4. The
fingers matter because the kit picks its model bin from the finger width. A
single 8 um finger lands in another bin and carries about half the current (see
below). About three quarters of the branch current is controlled. The loop gain
is then large enough to hold the output CM within about 25 mV of ref over the
corners, while the l=2 devices add only 11 nV/rtHz each.

The auxiliary pair uses pfet_01v8_lvt devices (w=2 l=1, 67 nA each, bulk at vdd)
with separate tails, and its sources are joined by a chain of fourteen pfet_01v8_lvt
(w=0.42 l=20) in triode with their gates at vss. The chain sets gm_aux near gm1/300.
A triode channel driven symmetrically about a fixed common mode is linear to first order,
so gm_aux moves by at most 3 % over +-0.3 V per side at the locked corners. The aux tails
carry two thirds of a unit each, so that the aux devices' own Vsg moves little when the
degeneration carries its largest current. The wells of the chain sit on its
midpoint (deg_mid), which stays at the common mode of the two sources, so both halves see
the same body effect. The lvt devices with body effect keep the aux sources below
vdd - 0.3 V with the gate at vcmi + 0.3 V at ss, and above the fold node with the gate at
vcmi - 0.3 V at ff.

gm_aux/gm1 cannot be a ratio of like devices here. gm1 is a weak-inversion gm, which is
linear over a few tens of mV, and the aux pair must take the servo's swing of +-0.3 V per
side. The chain's conductance falls with temperature faster than gm1 does (mobility and
a falling source level), so gm1/gm_aux rises from 269 at 0 C to 391 at 70 C (tt). At
the locked corners that goes the useful way: gm_aux/gm1 is highest at ss_cold, where the
servo's own term is lowest, and the aux share of the high-pass corner (about a quarter)
takes off about 5 % of the spread (see the high-pass spread note). The chain replaced a
23 Mohm res_xhigh_po, whose temperature coefficient ngspice loses and whose model overflowed
in source stepping at ss_cold and 70 C.

Every bias voltage is made inside the cell from the four 100 nA bias currents:

=========  ======================================  ===================================
Port       Device                                  Voltage made
=========  ======================================  ===================================
in_ota1    pfet w=2 l=4 diode                      tail, aux tails, fixed top sources
in_ota2    pfet w=1 l=8 diode                      pfet cascode gates (vcp)
ip_ota1    4 x nfet w=0.5 l=20 diode stack         fold sinks (13 units)
ip_ota2    6 x nfet w=0.5 l=20 diode stack         nfet cascode gates (vcn)
=========  ======================================  ===================================

Main devices
------------

==================  ===============================================  ===============================================
Device              Size                                             Reason
==================  ===============================================  ===============================================
Xin_p, Xin_n        pfet_01v8 w=400 l=1 nf=8                         weak inversion, gm1 20 uS at 1 uA, offset area
Xtail               pfet_01v8 w=40 l=4 nf=20                         20 units of the in_ota1 diode, vdsat 0.09 V
Xsink_*             4 x nfet_01v8 w=0.5 l=20 m=13 mult=13 in series  high overdrive for low noise, 13 units
Xcn_p, Xcn_n        nfet_01v8 w=16 l=1                               weak inversion, small Vgs below vcn
Xcp_p, Xcp_n        pfet_01v8 w=32 l=1, bulk on source               small Vsg so vcp stays above 0.3 V at ss
Xctl_p, Xctl_n      pfet_01v8 w=8 l=2 nf=4                           4 x 50 nA from the cmfb ctrl mirror
Xfix_*              3 x pfet_01v8 w=4 l=4 nf=2 in series             two thirds of a unit, 67 nA
Xaux_p, Xaux_n      pfet_01v8_lvt w=2 l=1, bulk at vdd               room for +-0.3 V of gate swing
Xaux_t*             3 x pfet_01v8 w=4 l=4 nf=2 in series             two thirds of a unit, 67 nA
Xdeg_*              12 x pfet_01v8_lvt w=0.42 l=20 in series        triode degeneration, gm_aux near gm1/300
==================  ===============================================  ===============================================

Bias currents
-------------

==============  ==========================================================
Port            Current
==============  ==========================================================
in_ota1         100 nA supplied from vdd through the in_ota1 diode
in_ota2         100 nA supplied from vdd through the vcp diode
ip_ota1         100 nA sunk in the sink diode stack
ip_ota2         100 nA sunk in the vcn diode stack
vdd             2.86 uA (including the 0.2 uA that flows out of in_ota1 and in_ota2)
==============  ==========================================================

The OTA therefore costs 3.1 uA in total, counting the two ip currents.

Measured
--------

Figures come from scratch runs, not part of the sign-off. They used ideal 100 nA
bias sources, vcmi = 0.4 V, vocm = vdd/2, 200 pF from each output to ground and
one cmfb closing the CM loop (ref = vocm, ctrl to cmc). The decks are named in
the last column.

===================================  ===========  ===========  ===========  ======================
Figure                               tt           ss_cold      ff_hot       Scratch deck
===================================  ===========  ===========  ===========  ======================
gm1 (uS)                             19.9         20.1         19.4         ac_gm1_<corner>.sp
gm1 / gm_aux                         316          297          371          ota_gm2.sp (see below)
gm_aux at +-0.3 V per side (change)  -0.4 %       -3.0 %       -2.8 %       ota_gm2.sp (see below)
DC gain (dB)                         91.9         91.8         91.5         ac_gain_<corner>.sp
Unity gain with 200 pF (kHz)         15.8         16.0         15.5         ac_gain_<corner>.sp
CM loop gain at DC (dB)              66.8         66.6         67.3         ac_cmloop_<corner>.sp
CM loop crossover (Hz)               373          378          365          ac_cmloop_<corner>.sp
CM loop phase margin (deg)           90           90           90           ac_cmloop_<corner>.sp
Input noise at 10 kHz (nV/rtHz)      43.4         40.9         47.5         ac_noise_<corner>.sp
Output CM, ref = vdd/2 (V)           0.893        0.823        0.967        op_<corner>.sp
Output CM at 3 ms after ramp (V)     0.892        0.822        0.966        start_<corner>.sp
Output range, all saturated (V)      0.55-1.50    0.55-1.35    0.55-1.65    range_<corner>.sp
Supply current from vdd (uA)         2.79         2.80         2.79         op_<corner>.sp, before the aux tails doubled
===================================  ===========  ===========  ===========  ======================

The gm1/gm_aux and linearity rows were rerun with the auxiliary pair as it is now (14 triode
units, 67 nA tails), with the bias block in place of the ideal sources and vcmi from it, on
2026-12-24 (scratch deck ota_gm2.sp, the differential current into the held outputs per volt
of differential gate drive, at 10 Hz and from a DC sweep of the aux gates over +-0.3 V per
side). Over the crossings the ratio reads 297 (ss, 0 C, passives low), 371 (ff, 70 C,
passives high) and 424 (ff, 70 C, 1.62 V, where gm_aux also falls by 5.1 % at the ends of the
sweep). The other rows come from the cut with the xhigh_po degeneration and 33 nA aux tails.
Those tails now take 34 nA more from each fold sink, so the controlled top sources carry
about 166 nA instead of 200 nA. The frozen EEG and ECG responses keep their gain at every
corner (40.00 to 40.02 dB).

Every device is saturated at the operating point at all three corners with
vcmi at 0.35, 0.40 and 0.45 V. The lower members of each series stack (sinks,
diode stacks, one-third and two-third pfet units) read as triode by vds against
vdsat, as they must. Their stacks are judged by their top device. The output
CM moves by less than 7 mV over the vcmi range. The noise at 10 kHz at tt splits
into 22.1 nV/rtHz per input device, 11.3 per controlled top source, 8.9 per sink
stack member and 3.5 per fixed top-source member. The phase margin is the
phase of the loop gain at crossover, taken by voltage injection between the cmfb
ctrl and cmc.

Design failures met
-------------------

* The fold sinks are m=13 copies of one unit, and an m= copy is one mismatch draw scaled
  up. In the chopped ripple runs the sinks then set a third of the OTA's offset. mult=13
  gives that draw the spread of 13 units (doc/failures/ota_chopped_offset.rst).
* Pfets in triode with their gates at vss were tried for the aux degeneration.
  The pfet_01v8 threshold is close to 1 V, so at about 1.2 V Vsg they carry
  only 0.2 V of overdrive and saturate within the servo swing. A 23 Mohm
  xhigh_po resistor replaced them, and lvt pfets in triode (about 0.7 V of overdrive)
  later replaced the resistor, whose model overflowed in source stepping.
* The first controlled top source was one w=8 l=2 finger. It carried 102 nA per
  50 nA of ctrl current in place of 200 nA, because the kit bins on the finger
  width and an 8 um finger falls into another bin. The CM loop railed. Four 2 um
  fingers (nf=4) fixed it. Every mirror of a cmfb ctrl needs fingers of w=2.
* Sinks built as one device with nf=13 tracked their diode at tt but were 3 %
  off at ss and ff. The kit scales its corner threshold shift with the total width,
  so the 6.5 um sink and the 0.5 um diode shifted differently, and the output CM
  moved by 70 mV. The sinks now use m=13 on the 0.5 um unit.
* With a normal pfet_01v8 aux pair, the aux sources would need 1.61 V at ss with
  the gate at 0.75 V, which leaves no room for the tails. The lvt aux devices fixed this.
* The pfet cascode at w=4 l=1 needed 0.96 V of Vsg. It squeezed the top sources
  to 0.07 V and the output CM sat at 0.36 V. A wider cascode with its bulk on its
  source and a longer vcp diode gave the top sources 0.24 V.
* At ff, a plain DC operating point once converged to a false state, with the
  cmfb tail nodes below ground and the outputs at vdd. A supply-ramp transient
  settles to the right point at every corner, so this is a convergence artifact.
  Decks that start from .op should set nodesets on xp, xn and the cmfb tail nodes
  (tail_p, tail_n at about 0.4 V).
