CMFB
====

The cmfb compares the common mode of inp and inn with ref and returns the
error as a current in a diode-connected pfet (ctrl). The same cell senses the
OTA outputs and the integrator outputs, so it has to keep a sensible gain when
the two inputs sit up to 1 V apart.

Design
------

Two nfet_01v8_lvt pairs compare inp with ref and inn with ref. Each pair has
its own 50 nA tail, mirrored from the 100 nA that enters ip. The ref-side drains
of both pairs go to the ctrl diode (pfet_01v8 w=2 l=2, source and bulk at vdd),
which carries 50 nA when inp = inn = ref. When the input CM rises above ref,
the ref-side devices lose current and ctrl rises. A stage that mirrors ctrl then
lowers its pfet current, which closes the loop with the right sign.

The input-side drains go straight to vdd. At ss the ctrl diode drops about
1.0 V, so a dummy diode on the input side would push an input device at
vocm + 0.5 V into triode. A single tail per pair keeps each pair's transfer
close to an odd function of its input difference, because the tail node follows
the higher gate. The ctrl current at the right CM therefore moves little however
far apart the inputs are. The lvt devices leave the tails about 0.24 V at ss,
where vocm is 0.81 V.

Each sensing device has about 5 Mohm in its source (0.13 V at balance), which
widens the range where the pair keeps its gain. The degeneration is two
cmfb_degen elements in series, and each element is five native 5 V nfets
(nfet_05v0_nvt w=0.42 l=24) in triode with their gates at vdd. An element is
2.6 Mohm at balance at tt and 2.8 Mohm at ss. Its resistance rises when the
inputs lift it, so the stack on the side of a high input drops more than a
resistor would. The native device was chosen for two reasons. Its overdrive is
about 1 V, so this rise is smaller than with nfet_01v8 or nfet_01v8_lvt. Its
thick oxide also gives less channel capacitance for the same resistance. The
channel couples to the gates at vdd along the whole stack, which delays the
tail node and adds phase lag to the CM transconductance (14 degrees at 20 kHz).

Mirrors of ctrl must be pfet_01v8 l=2 with fingers of exactly w=2 (w = 2k with
nf = k for k x 50 nA). The kit picks its model bin from the finger width, so a
single wide finger does not copy the diode.

Main devices
------------

========================  ==========================================  ==============================================
Device                    Size                                        Reason
========================  ==========================================  ==============================================
Xbias                     nfet_01v8 w=2 l=8 m=2                       two units, so each tail is one unit
Xtail_p, Xtail_n          nfet_01v8 w=2 l=8                           50 nA per pair
Xsp, Xsn, Xrp, Xrn        nfet_01v8_lvt w=8 l=4                       low Vgs keeps the tails saturated at 0.81 V
Xr* (cmfb_degen)          5 x nfet_05v0_nvt w=0.42 l=24, gate at vdd  2.6 Mohm per element, two per sensing device
Xctrl                     pfet_01v8 w=2 l=2                           fixed ctrl mirror reference
========================  ==========================================  ==============================================

The cell takes 100 nA from ip and 100 nA from vdd (the two tails).

Measured
--------

Figures come from scratch runs, not part of the sign-off and not committed, so they
can't be rerun from the project (cmfb_<corner>.sp for the DC figures,
cmfb_ac_<corner>.sp for the phase lag). An ideal 100 nA source
feeds ip, ref is vdd/2, and a k = 1 mirror (pfet w=2 l=2 with its drain at
vdd - 0.3 V) reads the ctrl current the way a controlled stage sees it. The CM
gain is the change of the mirrored current with the input CM, taken over
+-10 mV around ref. The phase lag is that of the mirrored current against an
AC CM input.

=================================================  ========  ========  ========
Figure                                             tt        ss_cold   ff_hot
=================================================  ========  ========  ========
ref (V)                                            0.90      0.81      0.99
Mirrored ctrl current at inp = inn = ref (nA)      48.0      47.3      48.8
Same with inp - inn = 1 V (nA)                     50.2      50.0      50.9
Mirrored current at CM = ref - 0.3 V (nA)          85.8      82.8      86.1
Mirrored current at CM = ref + 0.3 V (nA)          16.7      18.6      17.1
CM gain at balance (nS)                            122       113       122
CM gain, inputs 0.5 V apart (nS)                   107       100       107
CM gain, inputs 1.0 V apart (nS)                   21.8      23.3      24.1
Phase lag of the CM gain at 20 kHz (deg)           13.7      14.3      13.9
Supply current from vdd (nA)                       99        97        100
=================================================  ========  ========  ========

The mirrored current at balance is 2 to 6 % below 50 nA. About a third of that
is the lower drain voltage of the mirror compared with the diode (l=2). The rest
comes from the tails running up to 3 % low (at ss) and from the ref devices working
into ctrl while the input devices work into vdd. In CM terms this is -10 to
-24 mV at the cmfb alone.

With the inputs 1 V apart the current is 2.1 to 2.8 nA higher than at balance,
so a loop around the cell will settle its CM 17 to 24 mV high there. The
xhigh_po cell stayed within 1.3 nA. The cause is the stack under the high
input, which sits about 0.4 V higher than at balance and has the higher resistance,
so the ref device of that pair keeps more of the tail. The same effect gives
the larger current at ref + 0.3 V.

At ss with the inputs 1 V apart, the tail of the pair whose input is low sits
at 0.113 V (vdsat 0.052 V) and carries 47.5 nA against 48.7 nA at balance. It
stays saturated, with more margin than the xhigh_po cell (0.087 V, 46.6 nA).
At vdd/2 both tails sit at 0.24 V.

The closed-loop figures in the OTA and integrator notes were taken with the
xhigh_po cell. The extra lag (7 degrees at 10 kHz, 14 degrees at 20 kHz) falls
on the integrator CM loop, which crosses over at 10 to 20 kHz, so those figures
need a new run.

Design failures met
-------------------

* The first bias diode was one device with w=4 nf=2 against tails of w=2. The
  kit corner threshold shift depends on the total width, so the tails ran 1 to 3 %
  low at ss. Two w=2 units (m=2) fixed it.
* With 4 Mohm of degeneration and l=2 inputs, the CM gain fell to 1 % of its
  balance value with the inputs 1 V apart. Longer devices and 6 Mohm keep 8 to
  22 % there and 90 % with the inputs 0.5 V apart. More degeneration would pull
  the tails into triode at ss.
* The degeneration was first two sky130_fd_pr__res_xhigh_po w=0.35 l=400 in
  series per device. The kit computes the xhigh_po body resistance with a
  behavioural expression, which overflowed at the first Newton iteration of the
  whole amplifier ("out of range for ^" in xcmfb2.xrsp_1 at ff_hot), raised
  singular-matrix warnings, and can return a false operating point of hundreds
  of volts. Triode stacks of nfet_05v0_nvt replaced it, because MOS models
  are plain BSIM4.
* The first stacks were nfet_01v8 (11 x w=0.5 l=20 per element) and then
  nfet_01v8_lvt (9 x w=0.42 l=20). With nfet_01v8 the current with the inputs
  1 V apart ran 6 to 8 nA high, because a lifted stack has far less overdrive
  (worst at ss). The lvt stack ran 2.3 to 3.9 nA high, but its channel
  capacitance added 20 degrees of lag at 10 kHz and 39 degrees at 20 kHz.
  Note that nfet_01v8 w=0.42 l=20 returns NaN at ss, and that the kit bins
  nfet_01v8 and nfet_01v8_lvt only up to l=20.2.
