Servo
=====

The servo integrates outp - outn with a transconductance of about 115 pS (EEG)
or 11.5 pS (ECG) into 50 pF per side and drives vsp/vsn, which close the DC
loop through CHhp and the OTA's auxiliary pair. With outp above outn, vsp
ramps up and vsn ramps down.

Design
------

A pS transconductance cannot come from a plain pair without pA currents at
the integrator nodes, so we split it into three parts: a weak-inversion pfet
pair at a 71 pA tail, a current divider of 10 or 100, and an active integrator.
In weak inversion gm_s = It / (2 n UT D), which depends on the bias current, the
mirror ratios and the divider ratio D, and not on a threshold voltage.

The tail is made from ip_srv by unit mirrors (w=2 l=8 fingers): 100 nA / 14 /
10 / 10. The long channels keep the drain-voltage error of each step small.
The pair (w=80 l=10 per side) has its bulk on the tail node. With the bulk at
vdd the body effect lifted the tail node to within 0.1 V of vdd at 1.62 V.

The divider is a common-gate nfet ladder of w=1 l=20 units, with all gates on
one node (vgd). Such a network splits current by its W/L ratios in either
direction, as long as its terminals (the dump node and the two virtual
grounds) sit at about the same voltage. Each input node (dp, dn) sends 9 units
to dump and 1 unit to its virtual ground for rng = 0. For rng = 1 the 1-unit
branch is switched off and a second section (2 units in series, then 1.8
units to dump and 0.2 units to the virtual ground) gives 1/100. Range select
switches the ladder gates between vgd and vss, so no switch sits in the
signal path. The gate switches have long channels, because vgd is held by only
71 pA.

vgd is set by a replica diode that sits on the dump node and carries one tail
copy. The ladder then saturates at about 1/8 of the tail current, which bounds
its output conductance. That conductance still turns the integrator
amplifier's offset into an input offset (about 1.3 times the amplifier offset
with rng = 1), so the amplifier input devices are large too. The dump node is
an nfet diode carrying 25 nA from in_srv, at about 0.41 V (tt), 0.46 V (ss)
and 0.35 V (ff).

The pair drains carry nfet loads (w=40 l=20) whose gate cml comes from the Gm
output CM loop. Two small pfet pairs compare dp and dn with dump, and their
dump-side drains feed the cml diode. The loop holds dp/dn within 8 mV of dump
at every corner, and the ladder then holds the virtual grounds there too. We
first sensed the virtual grounds directly. At 70 C with rng = 1 their junction
leakage is more than the 1/100 branch can carry, and that loop drove dp into
saturation. The virtual grounds now sit 43 mV below dump in that one case and
within 9 mV elsewhere.

The integrator amplifier is a pfet pair (w=96 l=4, 100 nA per side) with nfet
loads. A CMFB of two pfet pairs (vsp and vsn against vcmi, 25 nA tails) sets
the load gate, which holds the vsp/vsn CM at vcmi. Each side has 50 pF
(cap_mim_m3_1 stacked on cap_mim_m3_2) from the output to its virtual ground,
with the middle plate on the virtual ground. The amplifier current is set by
the recovery after each CHhp swap rather than by gain. The closed-loop output
impedance is about 280 kohm, so a 72 fC swap settles to 1 mV in under 7 us.

Reset (rsti = 1) ties each virtual ground to dump, shorts the two virtual
grounds together and shorts vsp to vsn. The virtual-ground switches are
nfets, since those nodes sit near 0.4 V. When open they see almost no voltage,
so their subthreshold leakage stays small.

Connections and currents
------------------------

==========  =========================================================
Port        Use
==========  =========================================================
outp, outn  sensing pair gates (CM vocm)
vsp, vsn    integrator outputs, CM vcmi, drive CHhp and the aux pair
vcmi        CMFB reference (gates only)
in_srv      100 nA sunk by the bias block, supplied by a pfet diode
ip_srv      100 nA sourced by the bias block into an nfet diode
rng         0 for D = 10 (EEG), 1 for D = 100 (ECG)
rsti        reset, active high
==========  =========================================================

The block draws 100 nA from ip_srv and about 380 nA from vdd (including the
100 nA through the in_srv diode), 0.48 uA in total. The in_srv node sits 0.86
to 1.01 V below vdd and ip_srv at 0.39 to 0.49 V.

Main devices
------------

=======================  =========================================  ==================================================
Device                   Size                                       Reason
=======================  =========================================  ==================================================
Xnb, Xn1, Xp1, Xn2, ...  unit w=2 l=8 fingers                       100 nA / 14 / 10 / 10 = 71 pA by ratios only
Xcore_p, Xcore_n         pfet_01v8 w=80 l=10 nf=8, bulk on tail     offset, low ``|Vgs|`` for tail headroom at 1.62 V
Xload_p, Xload_n         nfet_01v8 w=40 l=20 nf=4                   offset of the load pair
Xsh0, Xeeg, Xser, ...    nfet_01v8 ladder, w=1 l=20 units           divider of 10 or 100 by W/L ratios
Xrep                     nfet_01v8 w=16 l=4 nf=4 on dump            ladder limit near 1/8 of the tail
Xdump                    nfet_01v8 w=8 l=2 nf=4                     dump level near 0.4 V at 25 nA
Xcma_*, Xcmb_*           pfet_01v8 w=2 l=4, 0.7 nA tails            Gm output CM loop
Xcml                     nfet_01v8 w=144 l=2 nf=12                  loads match the core current at balance
Xamp_p, Xamp_n           pfet_01v8 w=96 l=4 nf=8                    offset, low ``|Vgs|`` for tail headroom
Xamp_load_p, _n          nfet_01v8 w=32 l=8 nf=8                    offset, 100 nA per side
Xcs1/Xcs2                cap_mim_m3_1 + m3_2, 111.65 x 111.65 um    50 pF per side
Xrst_gp, _gn, _gg        nfet_01v8 w=0.42 l=0.5                     small junctions on the pS nodes
=======================  =========================================  ==================================================

Measured
--------

Scratch runs, not part of the sign-off, all with gmin = 1e-15. The testbench
drives outp/outn from ideal sources at vdd/2, feeds in_srv and ip_srv with
ideal 100 nA sources, sets vcmi to 0.40 V (tt), 0.45 V (ss) or 0.35 V (ff) and
loads vsp/vsn with 2 pF each. gm_s comes from the ramp of vsp - vsn over 0.2
to 2 s after reset with +5 mV and -5 mV at the input, as Cs times the slope
difference over 10 mV. The DC transfer uses the ladder's DC path: a sweep of
outp gives the servo DC gain vs/vin and, against vgp - vgn, the amplifier
gain. The Python drivers in /tmp/dv_servo/ write and run the decks.

=====================================================  ===============  ===============  ===============  ======================
Figure                                                 tt               ss 1.62 V 0 C    ff 1.98 V 70 C   Deck
=====================================================  ===============  ===============  ===============  ======================
gm_s, rng = 0 (pS)                                     119.8            98.3             132.8            srv_gm_<c>_0.sp
gm_s, rng = 1 (pS)                                     11.9             9.8              13.3             srv_gm_<c>_1.sp
Servo DC gain vs/vin, rng = 0 / rng = 1                375 / 175        268 / 145        361 / 55         srv_dc_<c>_<rng>.sp
Amplifier DC gain at vs = 0                            156              152              166              srv_dc_<c>_0.sp
Worst amplifier gain, vsp/vsn within vcmi +- 0.3 V     131              149              82               srv_dc_<c>_0.sp
vsp/vsn CM (V), vcmi = 0.40 / 0.45 / 0.35              0.401            0.453            0.350            srv_op_<c>_0.sp
dp minus dump (mV)                                     -1.1             -8.1             +3.7             srv_op_<c>_0.sp
Virtual ground minus dump, rng = 0 / rng = 1 (mV)      -1.2 / -1.7      -8.2 / -4.8      -5.2 / -42.9     srv_op_<c>_<rng>.sp
Output impedance per side at 10 kHz (kohm)             277              271              280              srv_z_<c>.sp
72 fC swap: peak, settle to 1 mV, settle to 1 %        20 mV, 6.6 us,   20 mV, 6.5 us,   21 mV, 6.6 us,   srv_kick_<c>.sp
                                                       10.2 us          10.0 us          10.1 us
End of reset: vsp - vsn (mV), vsp/vsn CM (V)           0.000, 0.401     -0.016, 0.452    -0.003, 0.351    srv_rst_<c>.sp
End of reset: virtual ground minus dump (mV)           0.000            -0.007           0.000            srv_rst_<c>.sp
Ramp with +-1 V at the input, rng = 0 (V/s)            +-0.14           +-0.12           +-0.14           srv_big_<c>.sp
50 mV input CM step, rng = 1: dp settles to 0.1 mV    1.8 ms           1.7 ms           2.0 ms           srv_cms_<c>.sp
Supply current incl. ip_srv (nA)                       483              479              486              srv_op_<c>_0.sp
=====================================================  ===============  ===============  ===============  ======================

Offset from mismatch (tt_mm, 27 C, seeds 1 to 20, srv_mcr.sp run by
srv_mc_run.py): the zero crossing of the DC transfer has a standard deviation
of 0.37 mV with rng = 0 and 0.46 mV with rng = 1. This includes the sensing
pair, its loads, the ladder and the amplifier offset seen through the ladder.
Leakage mismatch is not in the models, so the 70 C offset from the pS nodes is
not covered by this run.

The gm_s spread over corners is -15 % to +15 % around 115 pS, within the
+-30 % allowed. Most of it is the 1/UT dependence, since the bias currents in
these runs are constant. For large inputs the ladder input on one side runs
out of current and the output current limits near 7 pA with rng = 0 (vs ramps
at about 0.14 V/s from 0.1 V up to 1 V of input), which gm_s would reach at
about 60 mV. The sign stays right up to +-1 V.

Design failures met
-------------------

* With the pair bulk at vdd, the body effect lifted the tail node to 1.58 V at
  tt and left the tail under 0.1 V at ss. The bulk now goes to the tail node,
  and the pair is wider (W/L 8) for a lower ``|Vgs|``.
* The first Gm output CM loop sensed the virtual grounds against dump. At 70 C
  with rng = 1 their leakage exceeded what the 1/100 branch carries, the loop
  cut the loads and dp railed at 1.95 V, so gm_s fell to zero. The loop now
  senses dp/dn.
* A mirror-loaded CM stage with gain at cml oscillated near 800 Hz, because
  the cml pole (large load gates) fell below the crossover. A diode output
  with a loop gain of about 4 is stable.
* The first chain used l=4 units. Drain-voltage differences made the tail
  +20 % at ff and gm_s spread 118 to 167 pS. With l=8 and one more unit in the
  first step the spread is 98 to 133 pS.
* At 1.62 V the amplifier tail had only 0.08 V, because the w=24 l=8 pair
  needed ``|Vgs|`` near 1 V, and vsp topped out at vcmi + 0.2 V. The wider pair and
  a lower dump level fixed the swing. An l=8 pair halved the amplifier gain in
  this kit's model, so the pair uses l=4.
* The amplifier offset reaches the input through the ladder output
  conductance, and with the first amplifier (192 um2 pair) the mismatch runs
  gave 0.49 mV (rng = 0) and 1.0 mV (rng = 1). The larger amplifier devices
  brought this to 0.37 and 0.46 mV.
