Servo
=====

The servo integrates the amplifier's differential output with a
transconductance of about 115 pS (EEG) or 11.5 pS (ECG) into 50 pF per side
and drives vsp/vsn, which close the DC loop through CHhp and the OTA's
auxiliary pair. Its Gm is chopped at clk/32, so the offsets of its input pair
and loads average out on Cs. The top level connects the servo's outp port to
the amplifier's outn, which keeps the loop's sign with the integrator's
inverting outputs.

Design
------

A pS transconductance cannot come from a plain pair without pA currents at
the integrator nodes, so we split it into three parts: a weak-inversion pfet
pair at a 77 pA tail, a current divider of 10 or 100, and an active integrator.
In weak inversion gm_s = It / (2 n UT D), which depends on the bias current, the
mirror ratios and the divider ratio D, and not on a threshold voltage. The tail
current is held fixed over supply and temperature (within 5 % at tt), and every
ratio is one of like single-finger units, so that the kit's corner shifts cancel.
gm_s still falls by about a fifth from 0 to 70 C, as 1/UT. At the locked corners
that fall tracks the MIM density of Cs; at one process it does not, and the
corner's spread over the ends of the supply and temperature ranges is in
``doc/highpass_spread.rst``.

In chopped operation the servo settles where the mean output equals its own
null, and the residual offset is that null over the gain of 100. In the first
build the null followed the offsets of the Gm pair and its loads one to one
(``doc/failures/servo_null.rst``). The Gm is therefore chopped at clk/32
(312.5 Hz) from its gates to the divider's input. The offsets of the pair and
its loads reach Cs as a square wave, which leaves a triangle of
gm_s Vos (1.6 ms) / Cs on the servo output, about 4 uV for 1 mV of pair offset
in EEG. What stays unchopped is the integrator amplifier's offset (through the
divider's output conductance), the servo chopper's charge injection and the
leakage at the virtual grounds.

In the ECG range at 70 C those unchopped terms grew to a null of up to 4.3 mV at
the output, 43 uV input-referred (``doc/failures/servo_null.rst``). The n+
junctions of the 1/100 chain and of the virtual grounds leak about 1.5 pA into
that chain at ss, which then runs near its saturation current. There it is
steep against the virtual grounds' voltage and passes the Gm output poorly, so
the amplifier's offset and the chain's own mismatch need a large Gm output to
balance. We cut the leakage rather than the chain's resistance, because a more
conductive ladder turns the amplifier's offset into a larger null at every
temperature. The chain is drawn as one stack with uncontacted diffusions between
its gates, the devices on each virtual ground share their diffusions, and the
amplifier pair has four times its former area.

Gm and its chopper
~~~~~~~~~~~~~~~~~~

The input chopper is four minimum transmission gates between outp/outn and
the pair gates (gp, gn). The output chopper is four minimum nfets between the
pair drains (dp, dn) and the divider inputs (ep, en). Those four nodes sit near
the dump level (0.35 to 0.46 V), so an nfet with its gate at vdd is on at
every corner. Both choppers swap together on the phases sph1/sph2 from
dilvox_ctrl. At a swap, each of the eight nodes has one switch opening and one
closing, of the same size and at about the same voltage, so their channel
charges cancel to first order and only the mismatch of the pair remains. With
sph1 high the path is the one of the unchopped servo, with sph2 high both
sides are crossed, so the overall sign never changes.

The pair is w=16 l=2 nf=2 per side. Its offset is chopped, so it no longer needs
area, and a small gate keeps the charge that a swap moves between outp and outn
small. W/L stays at 8, which keeps ``|Vgs|`` low enough for the tail at 1.62 V.
The bulk goes to the tail node. With the bulk at vdd the body effect lifted the
tail node to within 0.1 V of vdd at 1.62 V.

The tail is made from ip_srv by unit mirrors (w=2 l=8 fingers): 100 nA / 12 /
11 / 10 at tt. Each nfet step is cascoded by a stacked diode pair, which holds the
lower drain of its output at the diode's own voltage; uncascoded, an nfet output
one pfet diode below vdd gained about 3.5 % from 1.62 to 1.98 V, and the chain
9.7 %. ip_srv comes from a source of the bias block with the same 4 um fingers as
its reference. With 3.5 um fingers it gave 1.2 times the reference current at
0 C and 1.06 times at 70 C, which took another 10 % off gm_s at 70 C.

Divider
~~~~~~~

The divider is a common-gate nfet ladder of w=1 l=20 units, with all gates on
one node (vgd). Such a network splits current by its W/L ratios in either
direction, as long as its terminals (the dump node and the two virtual
grounds) sit at about the same voltage. Each input node (ep, en) sends 9 units
to dump and 1 unit to its virtual ground for rng = 0. For rng = 1 the 1-unit
branch is switched off and a second section (2 units in series, then 1.8
units to dump and 0.2 units to the virtual ground) gives 1/100. Every branch is
made of single-finger units: the 9-unit shunt is nine copies, and the 1.8-unit
shunt five series stages of nine copies. With a 9 um device against the 1 um
branch, the kit's corner threshold shift, which scales with a device's total
width, moved the split by 0.93 to 1.08 between ss and ff. Range select
switches the ladder gates between vgd and vss, so no switch sits in the
signal path. The gate switches have long channels, because vgd is held by only
77 pA (tt).

vgd is set by a replica diode that sits on the dump node and carries one tail
copy. The ladder then saturates at about 1/8 of the tail current, which bounds
its output conductance. That conductance still turns the integrator
amplifier's offset into a servo null (0.44 mV at the output per mV of amplifier
offset, measured on the first build), so the amplifier input devices stay
large.

The 1/100 branch is five units in series. It is drawn as one stack whose four
inner diffusions carry no contact (w x 0.28 um each), and its last device
shares its diffusion on the virtual ground with the EEG branch. Against five
separate devices, the branch's diffusion perimeter falls from 23 to 2.2 um and
its area from 2.6 to 1.1 um2, and with them its junction leakage. The netlist
gives each inner diffusion half to the device on either side. The dump node is an nfet diode carrying 25 nA from in_srv, at about
0.41 V (tt), 0.46 V (ss) and 0.35 V (ff).

Integrator
~~~~~~~~~~

The integrator amplifier is a pfet pair (w=384 l=4, 100 nA per side) with nfet
loads (w=32 l=8). The pair's area keeps its offset, which the ladder turns into
a servo null, small. The loads keep their size, because their gates at cmn set
a pole of the CMFB loop: with twice their area, pm_cm fell to 35 degrees at
ff_hot, and 12 or 18 pF of compensation brought it back only to 45 and 52
degrees. Each side has 50 pF (cap_mim_m3_1 stacked on cap_mim_m3_2) from the
output to its virtual ground, with the middle plate on the virtual ground. The
amplifier current is set by the recovery after each CHhp swap rather than by
gain.

Common-mode loops
~~~~~~~~~~~~~~~~~

Two loops hold the servo's common-mode levels, and both are brought out as
port pairs (cmn_out/cmn_in, cml_out/cml_in) that the top level ties together,
so that the loop-gain bench can open them.

The integrator's CMFB compares vsp and vsn with vcmi in two pfet pairs (25 nA
tails) and drives the amplifier loads from the diode at cmn. In common mode, Cs
only reaches the floating virtual grounds, so the outputs carry little
capacitance of their own. The loop then crossed near 60 kHz, next to the pole
of the large load gates at cmn, with 34 degrees of margin at tt. A 6 pF MIM
capacitor from each output to vss moves the crossing to about 18 kHz, for 66
degrees or more at every corner.

The Gm output loop compares dp and dn with dump in two small pfet pairs and
sets the load gates at cml through a diode. It holds the divider inputs near
the dump level, and the ladder then holds the virtual grounds there too. Its
loop gain is set by the load current times the ladder's resistance to dump,
and both follow the same weak-inversion current, so it is near one at every
corner (-0.8 to -3.4 dB). The ladder holds dp and dn near dump on its own, and
the loop halves what is left. We first sensed the virtual grounds directly,
and at 70 C with rng = 1 their junction leakage exceeded what the 1/100 branch
can carry, so that loop drove dp into saturation. A mirror load with gain at
cml oscillated near 800 Hz, which is why cml is a plain diode.

Reset
~~~~~

Reset (rsti = 1) ties each virtual ground to dump, shorts the two virtual
grounds together and shorts vsp to vsn. The virtual-ground switches are nfets,
since those nodes sit near 0.4 V. When open they see almost no voltage, so
their subthreshold leakage stays small. The three are drawn in one row, so the
switch between the virtual grounds shares both its diffusions.

Connections and currents
------------------------

==================  ==========================================================
Port                Use
==================  ==========================================================
outp, outn          amplifier outputs, through the input chopper to the pair
vsp, vsn            integrator outputs, CM vcmi, drive CHhp and the aux pair
vcmi                CMFB reference (gates only)
rsti, rstib         reset, active high, and its complement
rng, rngb           0 for D = 10 (EEG), 1 for D = 100 (ECG), and complement
sph1, sph2          servo chopper phases (straight, crossed), non-overlapping
sph1b, sph2b        their complements, for the transmission gates
cmn_out, cmn_in     integrator CMFB output and load gates, one net above
cml_out, cml_in     Gm output loop output and load gates, one net above
in_srv              100 nA sunk by the bias block, supplied by a pfet diode
ip_srv              about 100 nA sourced by the bias block into two stacked nfet diodes
==================  ==========================================================

The block draws about 100 nA from ip_srv and about 380 nA from vdd (including the
100 nA through the in_srv diode). The in_srv node sits 0.86 to 1.01 V below vdd
and ip_srv at about 1.0 V (tt, EEG response run of the mended servo, 2026-12-26).

Main devices
------------

=======================  =========================================  ==================================================
Device                   Size                                       Reason
=======================  =========================================  ==================================================
Xnb, Xn1, Xp1, Xn2, ...  unit w=2 l=8 fingers, nfet steps cascoded  100 nA / 12 / 11 / 10 = 77 pA by ratios only
Xgin_*                   nfet and pfet w=0.42 l=0.15                input chopper, transmission gates
Xgout_*                  nfet_01v8 w=0.42 l=0.15                    output chopper near the dump level
Xcore_p, Xcore_n         pfet_01v8 w=16 l=2 nf=2, bulk on tail      small gate charge, ``|Vgs|`` low for the tail
Xload_p, Xload_n         nfet_01v8 w=40 l=20 nf=4                   Gm loads, inside the chopper
Xsh0, Xeeg, Xser, ...    nfet_01v8 ladder, single w=1 l=20 units    divider of 10 or 100 by W/L ratios
Xrep                     nfet_01v8 w=16 l=4 nf=4 on dump            ladder limit near 1/8 of the tail
Xdump                    nfet_01v8 w=8 l=2 nf=4                     dump level near 0.4 V at 25 nA
Xcma_*, Xcmb_*           pfet_01v8 w=2 l=4, 0.7 nA tails            Gm output CM loop
Xcml                     nfet_01v8 w=144 l=2 nf=12                  loads match the core current at balance
Xamp_p, Xamp_n           pfet_01v8 w=384 l=4 nf=32                  offset (unchopped), low ``|Vgs|`` for the tail
Xamp_load_p, _n          nfet_01v8 w=32 l=8 nf=8                    100 nA per side, gate pole of the CMFB loop
Xcs1/Xcs2                cap_mim_m3_1 + m3_2, 111.65 x 111.65 um    50 pF per side
Xcc_p, Xcc_n             cap_mim_m3_1, 55 x 55 um                   about 6 pF, CMFB loop compensation
Xrst_gp, _gn, _gg        nfet_01v8 w=0.42 l=0.5                     small junctions on the pS nodes
=======================  =========================================  ==================================================

Measured
--------

In the whole amplifier
~~~~~~~~~~~~~~~~~~~~~~

Figures of a whole ``.ci/run`` on a clean clone of commit 4670df9, 2026-12-26
(extracted core, the rest schematic), apart from the Gm output loop's gain, which
is from runs of the stability bench on the schematic of 2026-12-24, before the
chain and the amplifier pair changed. The loop margins hold for both ranges,
both clock levels and both states of the servo chopper's divider (the Gm output
loop's figure is printed as 180 degrees because its loop gain never reaches
0 dB).

=============================================  ==========  ==========  ==========
Figure                                         tt          ss_cold     ff_hot
=============================================  ==========  ==========  ==========
pm_servo, servo loop (deg, stability)          89.0        88.7        84.7
pm_cm, integrator CMFB (deg, stability)        68.1        70.2        65.8
Gm output loop, peak loop gain (dB)            -1.0, -1.9  -2.8, -3.4  -0.8, -1.9
  (EEG, ECG; stability, 2026-12-24)
servo DC gain vs/vout, EEG, ECG (dB)           51.4, 45.0  49.9, 44.2  51.1, 41.3
servo_hold drift, 3 mV in (uV)                 3.04        0.05        3.34
=============================================  ==========  ==========  ==========

Over the offset samples of the whole run on a clean clone of 351dfde
(2026-12-31; ss, 1.62 V, every clock edge guarded, the servo's virtual grounds
started at their DC level, found by a run with the clock held):

==========================  ==================  ==================
Offset, input-referred      0 C                 70 C
==========================  ==================  ==================
EEG, ten samples            0.52 to 5.72 uV     0.78 to 9.10 uV
EEG release step            0.19 to 14.74 uV    0.13 to 11.52 uV
ECG, ten samples            0.89 to 10.45 uV    1.10 to 14.41 uV
==========================  ==================  ==================

Each run's window stands at the null that its own servo rate gives: the
offset bench runs a first window at preset 0, and once more at that null
where the first stood more than 4 uV from it (ten of the forty runs). Every
run ended within 3.7 uV input-referred of its null. The same run gave a
servo_hold drift of 3.01, 0.26 and 3.48 uV at tt, ss_cold and ff_hot.

The release step of sample 10 at 0 C, 14.74 uV, is within 0.3 uV of its
15 uV limit; a whole run on ddb169b, the same circuit with the benches'
earlier release timing and time-step control, read 13.8 uV there. Not traced.

The ECG offset is not shown met over twenty samples: the spec phase of a run
on 7f2467a (2026-12-30, stopped for time), with the former search, read
sample 20 at 0 C at 19.16 uV, 8.9 uV from the null that its own rate gives,
and sample 18 at 14.57 uV. The ECG null is mostly the integrator amplifier's
offset as the divider carries it; a divider that halves it in a DC reading
slows the ECG section's start threefold and was not taken
(doc/failures/servo_null.rst).

In a scratch run of the servo alone at ss_cold and 0 C (bias block on the
bench current, outp/outn held at vdd/2 by sources, servo phases from pulse
sources with 1 ns edges and 1 ns gaps, three mismatch seeds), the input port
loads outp with 40 fF, and the chopper's differential charge reached Cs as
about 0.0004 fC per swap (from the servo's rate with swaps every 1.6 ms
against every 50 us).

First build, Gm not chopped
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below were measured on the first build, with the w=80 l=10 pair
and no chopper, and were not repeated on the chopped servo.
Scratch runs, not part of the sign-off, all with gmin = 1e-15. The testbench
drives outp/outn from ideal sources at vdd/2, feeds in_srv and ip_srv with
ideal 100 nA sources, sets vcmi to 0.40 V (tt), 0.45 V (ss) or 0.35 V (ff) and
loads vsp/vsn with 2 pF each. gm_s comes from the ramp of vsp - vsn over 0.2
to 2 s after reset with +5 mV and -5 mV at the input, as Cs times the slope
difference over 10 mV. The DC transfer uses the ladder's DC path: a sweep of
outp gives the servo DC gain vs/vin and, against vgp - vgn, the amplifier
gain.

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
  is stable, with a loop gain near one.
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
* The offsets of the unchopped Gm pair and its loads set the servo's null one
  to one, and the residual offset with it (``doc/failures/servo_null.rst``).
  The Gm is now chopped at clk/32.
* The integrator's CMFB crossed near 60 kHz with 34 degrees of margin, next to
  the pole of the load gates at cmn. 6 pF from each output to vss brought it to
  66 degrees or more (``doc/failures/servo_cmfb_margin.rst``).
* In the ECG range at ss and 70 C, junction leakage ran the 1/100 chain near
  saturation and the servo null reached 4.3 mV at the output. Chopping the
  whole servo up to Cs put its switches' charge on the virtual grounds and made
  it worse. The chain is now one stack with uncontacted inner diffusions, the
  virtual grounds' devices share their diffusions, and the amplifier pair has
  four times its area (``doc/failures/servo_null.rst``).
