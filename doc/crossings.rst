Crossings of the ranges
=======================

The locked corners pair slow transistors with high passives at 0 C and 1.62 V, and fast
transistors with low passives at 70 C and 1.98 V. A chip can also see the crossings of those
ranges, so the short benches were run once at four more corners, outside CI:

=============================  =======  =====  =======  ============
Corner                         Process  vdd    temp     R and C
=============================  =======  =====  =======  ============
ss_cold_rc_low                 ss       1.62   0 C      low
ff_hot_low_supply              ff       1.62   70 C     low
ff_hot_rc_high                 ff       1.98   70 C     high
ff_hot_low_supply_rc_high      ff       1.62   70 C     high
=============================  =======  =====  =======  ============

The corners are in ``benches/crossings.toml``. The run was ``make crossings``, which is
``signoff sim benches/crossings.toml ac_eeg ac_ecg stability startup supply --corner
ss_cold_rc_low,ff_hot_low_supply,ff_hot_rc_high,ff_hot_low_supply_rc_high --samples 0 -j 4
--out build/crossings``, on the schematic at commit 2d6cf04, 2026-12-24. Nothing was left
out and every failure is listed. In that commit the loop-gain bench's check of the servo
divider's state compared with ``>``, which ngspice's ``let`` reads as an output redirection,
so the check did not run; it compares with ``gt`` since.

Results
-------

=====================  ========  ==============  =================  ===============  ==========================
Figure (limit)         ss_cold   ff_hot          ff_hot             ff_hot           Note
                       rc_low    low_supply      rc_high            low_supply
                                                                    rc_high
=====================  ========  ==============  =================  ===============  ==========================
gain_eeg (39.7-40.3)   40.01     no value        40.02              no value         frozen .op, see below
hp_eeg (0.35-0.65 Hz)  0.511     no value        0.453              no value
lp_eeg (100-200 Hz)    155.5     no value        128.6              no value
gain_ecg (39.7-40.3)   40.00     no value        40.00              no value
hp_ecg (35-65 mHz)     49.8      no value        42.2               no value
lp_ecg (150-300 Hz)    232.7     no value        192.9              no value
pm_main (55 deg)       89.9      no value        90.1               no value
pm_servo (55 deg)      88.6      no value        85.6               no value
pm_cm (55 deg)         66.5      no value        69.2               no value
startup_cm (50 mV)     12.1      7.7             6.0                7.7
startup_dm (50 mV)     6.8e-8    5.4e-7          1.1e-6             2.0e-8
idd (24 uA)            5.29      5.46            5.72               5.46
=====================  ========  ==============  =================  ===============  ==========================

Every figure that was measured meets its limit. The high-pass corner moves the way
doc/highpass_spread.rst expects. Slow transistors with low capacitors raise it (0.511 Hz)
and fast ones with high capacitors lower it (0.453 Hz), and both stay inside the window.

Frozen benches at ff, 70 C and 1.62 V
-------------------------------------

At the two crossings with fast transistors at 1.62 V, the frozen benches give no value. The
EEG and ECG response runs stop on "the reset synchroniser is not in its released state", and
the loop-gain run on "the output common mode is more than 0.2 V from vdd/2" (gate common
mode 369 mV from vcmi). The start-up and supply runs, which start from a supply ramp or from
a stored chopped state, converge there and meet their limits, so the amplifier itself works
at these crossings.

The frozen .op starts from ``benches/released.inc``, whose values are chosen by the supply
alone. At 1.62 V it gives the levels of ss at 0 C, and from those ff at 70 C lands in a
state with the synchroniser set and the OTA gates far from vcmi. The frozen benches still
need these nodesets for the synchroniser, which is bistable with the clock held. This is
listed as ``crossings_frozen_low_supply`` in signoff/pending.
