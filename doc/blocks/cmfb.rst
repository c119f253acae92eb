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
an odd function of its input difference, because the tail node follows the
higher gate. The ctrl current at the right CM is therefore unchanged however far
apart the inputs are. Each input device has 6 Mohm of xhigh_po in its source
(0.15 V at balance), which widens the range where the pair keeps its gain.
The lvt devices leave the tails about 0.24 V at ss, where vocm is 0.81 V.

Mirrors of ctrl must be pfet_01v8 l=2 with fingers of exactly w=2 (w = 2k with
nf = k for k x 50 nA). The kit picks its model bin from the finger width, so a
single wide finger does not copy the diode.

Main devices
------------

=======================  ====================================  ==============================================
Device                   Size                                  Reason
=======================  ====================================  ==============================================
Xbias                    nfet_01v8 w=2 l=8 m=2                 two units, so each tail is one unit
Xtail_p, Xtail_n         nfet_01v8 w=2 l=8                     50 nA per pair
Xsp, Xsn, Xrp, Xrn       nfet_01v8_lvt w=8 l=4                 low Vgs keeps the tails saturated at 0.81 V
Xr*                      2 x res_xhigh_po w=0.35 l=400 each    6 Mohm source degeneration
Xctrl                    pfet_01v8 w=2 l=2                     fixed ctrl mirror reference
=======================  ====================================  ==============================================

The cell takes 100 nA from ip and 100 nA from vdd (the two tails).

Measured
--------

Figures come from scratch runs, not part of the sign-off (cmfb_<corner>.sp).
An ideal 100 nA source feeds ip, ref is vdd/2, and a k = 1 mirror (pfet w=2 l=2
with its drain at vdd - 0.3 V) reads the ctrl current the way a controlled stage
sees it. The closed-loop figures with the OTA are in the OTA note.

=================================================  ========  ========  ========
Figure                                             tt        ss_cold   ff_hot
=================================================  ========  ========  ========
ref (V)                                            0.90      0.81      0.99
Mirrored ctrl current at inp = inn = ref (nA)      48.0      47.2      48.8
Same with inp - inn = 1 V (nA)                     47.8      45.9      48.7
Mirrored current at CM = ref - 0.3 V (nA)          81.5      80.3      82.0
Mirrored current at CM = ref + 0.3 V (nA)          14.0      13.2      15.2
CM gain at balance (nS)                            117       117       116
CM gain, inputs 0.5 V apart (nS)                   108       106       107
CM gain, inputs 1.0 V apart (nS)                   17        10        26
Supply current from vdd (nA)                       99        98        100
=================================================  ========  ========  ========

The mirrored current at balance is 2 to 6 % below 50 nA. About a third of that
is the lower drain voltage of the mirror compared with the diode (l=2). The rest
comes from the tails running about 1 % low and from the ref devices working
into ctrl while the input devices work into vdd. In CM terms this is -10 to
-24 mV at the cmfb alone. Inside the OTA
loop, the output CM ends within -23 to +13 mV of ref.

Design failures met
-------------------

* The first bias diode was one device with w=4 nf=2 against tails of w=2. The
  kit corner threshold shift depends on the total width, so the tails ran 1 to 3 %
  low at ss. Two w=2 units (m=2) fixed it.
* With 4 Mohm of degeneration and l=2 inputs, the CM gain fell to 1 % of its
  balance value with the inputs 1 V apart. Longer devices and 6 Mohm keep 8 to
  22 % there and 90 % with the inputs 0.5 V apart. More degeneration would pull
  the tails into triode at ss.
