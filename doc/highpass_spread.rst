High-pass corner spread
=======================

The high-pass corner is (gm_s/Cs)(Chp + Ctot gm_aux/gm1)/(2 pi Cfb). We split it into terms
that can each be read from one frozen operating point, and the corner is their product:

* the servo core current I (one side of the Gm pair), which the servo's mirror chain makes
  from ip_srv;
* gm/I of the Gm pair, which at a fixed current falls with temperature as 1/UT;
* 1/Cs, set by the MIM density;
* the divider's effective ratio div, the part of the pair's signal current that reaches the
  integrator (nominally 1/10 in EEG and 1/100 in ECG);
* K = (Chp + Ctot gm_aux/gm1)/Cfb, about 1.36.

The plan expects gm/I and 1/Cs to cancel at the locked corners (cold with capacitors high,
hot with capacitors low) and to add at the crossings, and the measured products below show
exactly that (0.971 and 0.997 at the locked corners, 1.220 and 0.793 at the crossings). The
spread that is left comes from the servo's current and its divider.

How the terms were measured
---------------------------

Each figure comes from one frozen operating point and one .ac run of the whole amplifier
with clk high, EEG range, choppers frozen, gmin at 1e-15, on 2026-12-24. The deck is the
project's EEG response bench with a few prints added (scratch copy, not a project bench),
with the cells as committed together with this note and the servo as it stood in the work
tree that day (Gm chopped at clk/32). T_s = gm_s/Cs is read as |v(vsp,vsn)/v(outp,outn)|
times 2 pi f at 10 Hz, K as 2 pi f_hp/T_s, I and gm from the Gm pair device Xcore_p, Cs from
the kit's MIM parameters, and div as T_s Cs/gm. The crossing ff at 70 C and 1.62 V falls into
a false state from the nodesets of the released set for 1.62 V (the servo's Gm current reads
0.3 fA), so it was run from the typical nodesets.

Shares, EEG range
-----------------

Each share is the term at that corner divided by the same term at tt.

==================================  =====  =====  =====  =========  =====  =====  ==========
Corner                              I      gm/I   1/Cs   gm/I x     div    K      hp_eeg
                                                         1/Cs                     (Hz)
==================================  =====  =====  =====  =========  =====  =====  ==========
tt (1.8 V, 27 C)                    1      1      1      1          1      1      0.502
ss_cold (1.62 V, 0 C, cap high)     0.818  1.084  0.895  0.971      0.892  1.014  0.361
ff_hot (1.98 V, 70 C, cap low)      1.185  0.886  1.126  0.997      1.095  0.960  0.624
ss, 1.62 V, 0 C, res/cap low        0.818  1.084  1.126  1.220      0.892  1.024  0.458
ff, 1.98 V, 70 C, res/cap high      1.185  0.886  0.895  0.793      1.095  0.954  0.493
ff, 1.62 V, 70 C, res/cap low       1.091  0.886  1.126  0.998      1.105  0.932  0.563
==================================  =====  =====  =====  =========  =====  =====  ==========

At tt the terms are I = 39.3 pA, gm = 1.19 nS, Cs = 50.0 pF, div = 0.0978 and K = 1.36. The
product of the shares reproduces the measured corner to within 0.1 % in every row. The
spread over the six runs is 0.361 to 0.624 Hz, 1.73 times, against the 1.86 times that the
window allows and the 1.6 times that the plan aims at. The ECG range gives 0.0351 to
0.0587 Hz (1.67 times) in the same runs.

Where the spread comes from
---------------------------

* The servo current moved by 1.45 times between ss_cold and ff_hot. ip_srv from the bias
  block moves by only 0.97 to 1.03. The rest was the servo's mirror chain, whose diodes were
  multi-finger devices (nf=14 and nf=10) mirrored into single fingers. The kit scales its
  corner threshold shift with the total width, so the ratios drift at ss and ff. With the
  three diodes built as m= copies of the w=2 l=8 unit (a scratch copy of the servo), the
  current moves by only 0.91 to 1.08 and the six runs give 0.403 to 0.576 Hz (1.43 times).
  The servo now has those diodes (see below).
* The divider's effective ratio moves by 1.23 times (0.0873 to 0.107). It was not traced
  further. It belongs to the servo, as does the current chain.
* K moves the other way. The auxiliary pair's triode degeneration has its highest
  gm_aux/gm1 at ss_cold, so K is 1.379 there and 1.306 at ff_hot, which takes about 5 % off
  the spread. At 70 C in ECG the gate bias element (0.6 Tohm there) lowers K by a further 6 %.
* The corner was centred by setting ip_srv to about 96 nA (w=7 in place of 8) in the bias block, so that the
  geometric mean of the EEG extremes sits at the window's geometric centre (0.477 Hz).

Mismatch at ff_hot
------------------

Ten fixed-seed mismatch samples (seeds 1 to 10) at ff_hot in EEG, same deck and date:

====================================  ===============  ===============  ==============
Servo                                 hp_eeg (Hz)      T_s spread       K
====================================  ===============  ===============  ==============
as in the work tree                   0.579 to 0.672   2.77 to 3.18     1.303 to 1.417
mirror diodes as unit copies          0.500 to 0.630   2.41 to 2.91     1.305 to 1.410
====================================  ===============  ===============  ==============

Every sample's operating point converged. With the servo as it stands, three samples lie
above 0.65 Hz, so hp_eeg_mismatch is not met. With unit mirror diodes every sample is inside
the window. The sample spread of T_s (about +-8 %) is the servo's mirror chain at pA. K is
tight except in seed 9 (1.417), where the frozen servo output sits far out to cancel the
OTA's offset through the auxiliary pair.

With unit mirror diodes
-----------------------

The servo's three mirror diodes are now m= copies of the w=2 l=8 unit, with mult= so that
each copy set carries the mismatch of that many units. The project's own benches then give
(``signoff sim signoff/dilvox.toml ac_eeg ac_ecg --samples 10``, schematic, 2026-12-24):

=========================  ==========  ==========  ==========  ===============================
Row                        tt          ss_cold     ff_hot      ff_hot, samples 1 to 10
=========================  ==========  ==========  ==========  ===============================
hp_eeg (0.35 to 0.65 Hz)   0.500       0.404       0.573       0.494 to 0.625
hp_ecg (35 to 65 mHz)      49.3        39.4        53.2        43.6 to 57.0
=========================  ==========  ==========  ==========  ===============================

Over the locked corners the EEG corner spreads by 1.42 times, and every mismatch sample
lies inside the window. The crossings are in doc/crossings.rst.
