High-pass corner spread
=======================

The high-pass corner is (gm_s/Cs)(Chp + Ctot gm_aux/gm1)/(2 pi Cfb). Its terms move with
process, supply and temperature:

* the servo core current, which the servo's mirror chain makes from ip_srv, a copy of the
  bias block's pfet reference current;
* gm/I of the Gm pair, which at a fixed current falls with temperature as 1/UT, by 18 %
  from 0 to 70 C;
* 1/Cs, set by the MIM density (1.778 to 2.231 fF/um2 between the cap-low and cap-high
  corners);
* the divider's effective ratio, nominally 1/10 in EEG and 1/100 in ECG;
* K = (Chp + Ctot gm_aux/gm1)/Cfb, set in the core.

The window (0.35 to 0.65 Hz in EEG, 35 to 65 mHz in ECG) allows a spread of 1.86 times over
every corner, supply, temperature and mismatch sample.

What is held and what is not
----------------------------

The servo core current moves little with supply and temperature: ip_srv is a copy of the
reference with the same 4 um fingers, and each nfet step of the chain is cascoded by a
stacked diode pair. At tt the core current (the tail) is 74.6 to 78.6 pA over 1.62 to 1.98 V
and 0 to 70 C, and 73.4 to 79.7 pA over every corner and end (operating points of ac_ecg runs
of ``signoff sim`` on the mended servo, 2026-12-26, read by a scratch copy of the deck). Every ratio of the chain and of the
divider is one of like single-finger units, so the kit's corner threshold shift, which
scales with a device's total width, cancels in it.
Between ss and ff at one supply and temperature the corner then moves by the MIM density
and little else (0.87 and 1.14 times tt at 0 C and 1.62 V, against 0.90 and 1.12 for the
MIM density alone).

What is not held is gm/I. The core current is not made to rise with absolute temperature:
the bench current is fixed, a current of delta-Vgs over a resistor would add the
resistor's corner to the MIM density's (ss pairs high resistors with high capacitors), and
a self-biased reference is not part of a bias distribution from the bench current. At the
locked corners gm/I and the MIM density cancel (cold with capacitors high, hot with
capacitors low). At one process the corner falls by 21 to 22 % (EEG) and 25 to 27 % (ECG)
from 0 to 70 C, and rises by 5 to 8 % from 1.62 to 1.98 V, of which 3 to 4 % is the core
current. Nearly all of that is the bias block's reference current itself, 2.3 to 2.8 %,
whose nfet sink has its drain one pfet diode below vdd; a cascode that held the servo
source's own drain changed nothing (doc/failures/highpass_supply_temperature.rst). The
rest lies outside the servo's current; before the mending, K rose 5.5 % over the same
supply step. The ECG corner falls about 5 % further than the EEG corner, and
not in the servo: at tt and 1.62 V the servo's transfer at 10 Hz over its Gm's gm is 0.0987
times the EEG one at both 0 and 70 C, while 2 pi f_hp over that transfer is 1.79 in both
ranges at 0 C and 1.58 (EEG) against 1.49 (ECG) at 70 C (a scratch copy of the response
deck with prints added, on the runs named below). Which device of the rest of the loop sets
it was not traced; a reading on an earlier servo put a 6 % fall of K in ECG at 70 C on the
OTA gates' bias elements (0.6 Tohm there).

Measured
--------

Runs: ``signoff sim signoff/dilvox.toml ac_eeg`` (and ``ac_ecg``) ``--corner
tt,ss_cold,ff_hot --samples 0 --at vdd=1.62,1.98 --at temp=0,70``, the same without
``--at``, and ``--corner ff_hot --samples 10``, on the circuit of commit 5fe1dee
(extracted core, the rest schematic, 2026-12-26). Each run reads the corner 3 dB below the
10 Hz gain of a frozen .ac run; both frozen phases agree to 0.06 %.

=========================  ===========  ==========  ==========  ==========  ==========
EEG corner (Hz)            own corner   0 C         0 C         70 C        70 C
                                        1.62 V      1.98 V      1.62 V      1.98 V
=========================  ===========  ==========  ==========  ==========  ==========
tt (R, C typical)          0.486        0.520       0.560       0.407       0.432
ss (R, C high)             0.453        0.453       0.489       0.358       0.381
ff (R, C low)              0.490        0.595       0.640       0.463       0.490
ff_hot, samples 1 to 10    0.446 to 0.556
=========================  ===========  ==========  ==========  ==========  ==========

=========================  ===========  ==========  ==========  ==========  ==========
ECG corner (mHz)           own corner   0 C         0 C         70 C        70 C
                                        1.62 V      1.98 V      1.62 V      1.98 V
=========================  ===========  ==========  ==========  ==========  ==========
tt (R, C typical)          48.2         51.3        55.3        37.8        39.8
ss (R, C high)             44.6         44.6        48.3        33.4        35.2
ff (R, C low)              45.0         58.8        63.2        42.7        45.0
ff_hot, samples 1 to 10    39.6 to 53.2
=========================  ===========  ==========  ==========  ==========  ==========

The own corner of ss_cold is its 0 C, 1.62 V cell, and that of ff_hot its 70 C, 1.98 V
cell. The EEG corner spreads by 1.79 times (0.358 to 0.640 Hz), inside the window by 2.2 %
at the bottom and 1.5 % at the top. The ECG corner spreads by 1.90 times, more than the
window allows, and misses 35 mHz at ss, 70 C and 1.62 V (33.4 mHz); this is open in
``signoff/pending`` (``hp_ecg_supply_temp``), with its attempts in
``doc/failures/highpass_supply_temperature.rst``. The mismatch samples at ff_hot lie in the
middle of both windows, since ff_hot sits where temperature and MIM density cancel.

The chain ratios (12, 11, 10) centre the EEG extremes on the window's geometric centre
(0.477 Hz). The ECG extremes cannot both be brought inside by centring.
