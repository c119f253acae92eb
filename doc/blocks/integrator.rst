Integrator
==========

The integrator is the second stage of the two-stage Miller loop. It takes the
chopped-back OTA current at xp/xn and integrates it on the Miller capacitors,
so the closed loop sees a 1/(s Cm) stage with outputs at vocm.

Design
------

An nfet pair with its gates on xp/xn carries a 1 uA tail, mirrored 10:1 from
the 100 nA that enters ip_int. Its drains are the outputs, so current pushed
into xp raises xp and pulls outp down. The loads are pfet_01v8 l=2 mirrors of
the cmfb #2 ctrl diode with k = 10 (w=20 in ten fingers of 2 um), 500 nA per
side at balance. The whole load follows cmc. We started with half of the load
on a local pfet bias, but that share tracked the tail worse over corners than
the cmfb reference and left the output CM 24 to 48 mV high.

The pair runs in moderate inversion (w=8 l=4) at about 10 uS. Its Vgs of about
0.63 V leaves the tail 0.18 V at ss, where vocm is 0.81 V, and still lets the
outputs reach vocm - 0.5 V. A right-half-plane zero at gm2/(2 pi Cm) would sit
near 9 kHz, so a 99 kohm high_po resistor (about 1/gm of the pair) sits
between each input and its Miller capacitors. It moves the zero out, and the
stage stays within 2 % of 1/(s Cm) up to 10 kHz at every corner.

Each Miller capacitor is a cap_mim_m3_1 stacked on a cap_mim_m3_2 of the same
size (4 fF/um2). The met4 middle plate is on the input side. The met3 and met5
plates are on the output, so the 2 % bottom-plate load lands on the driven
node and the input plate is shielded. A fixed 133 pF per side is always
connected. A further 67 pF per side is switched in for rng = 0 by a
transmission gate on its output plate. With rng = 1 a second gate ties that
plate to the input plate, so the idle capacitor holds no charge and cannot
float.

Reset (rsti = 1) closes transmission gates from xp to xn and from outp to
outn. These gates are sized for ss at 1.62 V, where both halves of a gate at
mid-rail are only just above threshold.

Connections
-----------

========  =========================================================
Port      Use
========  =========================================================
xp, xn    inputs (virtual grounds, CM held at vocm by cmfb #1)
outp      drain of the xp device, Miller capacitor back to xp
outn      drain of the xn device, Miller capacitor back to xn
cmc       from cmfb #2 ctrl, drives the k = 10 loads only
ip_int    100 nA sourced into the block (diode at about 0.55 V)
rng       1 selects ECG (133 pF), 0 selects EEG (200 pF)
========  =========================================================

The block draws 100 nA from ip_int and about 0.97 uA from vdd, 1.07 uA in
total. The cmfb #2 current is counted in that block.

Main devices
------------

==================  ==========================================  =====================================================
Device              Size                                        Reason
==================  ==========================================  =====================================================
Xbias_n             nfet_01v8 w=2 l=4                           100 nA diode, one tail unit
Xtail               nfet_01v8 w=20 l=4 nf=10                    1 uA, ten units, 0.18 V headroom at ss
Xpair_p, Xpair_n    nfet_01v8 w=8 l=4 nf=2                      about 10 uS, Vgs near 0.63 V for the output swing
Xload_p, Xload_n    pfet_01v8 w=20 l=2 nf=10                    k = 10 copy of the cmfb ctrl diode (2 um fingers)
Xrz_p, Xrz_n        res_high_po w=0.35 l=98.5 (99 kohm)         cancels the Miller zero
Xcm1/Xcm2           cap_mim_m3_1 + m3_2, 182.4 x 182.4 um       133 pF per side, always in
Xcs1/Xcs2           cap_mim_m3_1 + m3_2, 128.95 x 128.95 um     67 pF per side, in for rng = 0
Xsel_on_*           TG, n w=4, p w=8, l=0.15                    in series with 67 pF, zero above 100 kHz
Xrst_*              TG, n w=4, p w=8, l=0.15                    reset settles in under 50 us at ss
==================  ==========================================  =====================================================

Measured
--------

Scratch runs, not part of the sign-off. The testbenches use the real
cells/cmfb.sp as cmfb #2 (ref = vocm, 100 nA ideal into ip), an ideal 100 nA
into ip_int, 5.2 pF on each output (2 pF load, 0.2 pF Cfb network, 3 pF for the
servo input) and 1 Tohm from each output to its input to set the differential
DC level. The OTA is replaced by an ideal current source at xp/xn. The Python
drivers in /tmp/dv_servo/ write and run the decks.

=================================================  ==============  ==============  ==============  ===================
Figure                                             tt              ss 1.62 V 0 C   ff 1.98 V 70 C  Deck
=================================================  ==============  ==============  ==============  ===================
Tail current (nA)                                  973             992             957             int_opr_<c>.sp
Tail Vds / pair Vds / load Vsd (V)                 0.29/0.62/0.90  0.18/0.62/0.82  0.40/0.60/0.98  int_opr_<c>.sp
Pair gm (uS)                                       10.8            11.7            9.6             int_opr_<c>.sp
Output CM minus vocm at balance (mV)               +0.6            -7.1            +7.7            int_opr_cm_<c>.sp
DC gain (outp-outn)/(xp-xn), centre                208             207             207             int_swing_<c>.sp
Same, worst point within vocm +- 0.4 V per side    158             162             152             int_swing_<c>.sp
Same, worst point within vocm +- 0.5 V per side    45              56              80              int_swing_<c>.sp
Effective Cm at 10 Hz, rng = 0 / rng = 1 (pF)      200.9 / 134.0   200.9 / 134.0   200.9 / 134.0   int_ac_<c>_<rng>.sp
abs(H) / (2/(w Cm)) at 10 kHz, rng = 0             0.998           1.014           0.995           int_ac_<c>_0.sp
abs(H) / (2/(w Cm)) and phase at 100 kHz, rng = 0  1.17, 97 deg    1.97, 120 deg   1.00, 26 deg    int_ac_<c>_0.sp
Output slew with 0.4 uA drive, down / up (V/ms)    1.98 / 2.00     2.10 / 2.13     1.96 / 1.97     int_slew_<c>.sp
CM loop crossover / PM, xp CM held by 1 Mohm       10 kHz / 140    10 kHz / 141    10 kHz / 139    int_cmr_<c>.sp
CM loop crossover / PM, xp CM held by 100 Mohm     20 kHz / 86     20 kHz / 88     18 kHz / 86     int_cmr_<c>.sp
Reset from outp-outn = -0.98 V, 1 % settling (us)  1.0             47.9            1.0             int_rst_<c>.sp
Output CM minus vocm at the end of reset (mV)      +0.4            -8.6            +7.9            int_rst_<c>.sp
=================================================  ==============  ==============  ==============  ===================

The ideal phase of H is 90 deg. The 1/(s Cm) shape holds from 1 Hz to 10 kHz,
and above that the residual zero of the nulling resistor shows, most at ss.
The main loop crosses near 150 Hz, so this does not reach it. The output can
source or sink 0.5 uA per side, which is 2.5 V/ms into the Miller capacitor.
The 40 nA of chopped OTA offset current uses less than a tenth of that.

The CM loop figures come from a voltage break at cmc driven by an ideal buffer
of ctrl. Below about 10 Hz the ac result is not meaningful, because the 1 Tohm
differential DC path makes the bench ill-conditioned there. The DC figures
come from the operating point.

Design failures met
-------------------

* The Miller zero near 9 kHz bent the open-loop response from 1 kHz up (phase
  37 deg at 10 kHz). The xhigh_po nulling resistor fixed it. A first value of
  100 kohm over-compensated at ss, so it was trimmed to 13.5 um of xhigh_po
  (99 kohm at tt with its heads).
* The xhigh_po body model is a behavioural expression that overflowed in
  ngspice's first iterations on the whole amplifier. The nulling resistors are
  now res_high_po of the same value, whose model is a plain resistor.
* The loads were first single-finger w=10 devices against the w=2 ctrl diode.
  The kit threshold depends on finger width, so the copy ran about 24 % low. All
  pfet mirrors now use 2 um fingers.
* With half of the load on a local pfet bias, the output CM sat 24 mV (tt) and
  48 mV (ff) above vocm against the real cmfb, whose gain is about 120 nS. The
  whole load now follows cmc.
* The first reset gates (n w=1, p w=2) took 200 us to settle at ss. They are now
  four times wider.
* An ideal drive above about 0.5 uA overdrives the stage. The current then
  flows through Cm straight into the output and the output briefly moves the
  wrong way. This is outside what the stage is rated for, so the OTA must keep
  its peak output current below that level.
