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
--out build/crossings`` (run with ``-j 8``), on the schematic of commit e556917,
2026-12-26, with the sign-off configuration's spice options copied into
``benches/crossings.toml`` (the commit after it). Nothing was left out and every failure is
listed.

Results
-------

=====================  ========  ==============  =================  ===============  ==========================
Figure (limit)         ss_cold   ff_hot          ff_hot             ff_hot           Note
                       rc_low    low_supply      rc_high            low_supply
                                                                    rc_high
=====================  ========  ==============  =================  ===============  ==========================
gain_eeg (39.7-40.3)   40.01     40.01           40.00              40.00
hp_eeg (0.35-0.65 Hz)  0.568     0.461           0.386              0.365
lp_eeg (100-200 Hz)    155.4     155.2           129.0              126.2
gain_ecg (39.7-40.3)   40.01     40.00           40.00              40.00
hp_ecg (35-65 mHz)     56.0      42.2            35.2               33.5             missed, see below
lp_ecg (150-300 Hz)    232.3     232.1           192.9              188.7
pm_main (55 deg)       89.9      89.8            90.1               90.1
pm_servo (55 deg)      88.7      84.4            84.3               84.6
pm_cm (55 deg)         66.4      65.8            69.2               69.4
startup_cm (50 mV)     12.0      7.7             6.0                7.7
startup_dm (50 mV)     1.4e-8    2.7e-8          9.3e-8             8.7e-8
idd (24 uA)            5.30      5.46            5.73               5.46             see below
=====================  ========  ==============  =================  ===============  ==========================

The frozen benches give values at every crossing: ``benches/released.inc`` holds each
corner's released point at both ends of the supply and temperature ranges, and picks it by
the kit's oxide parameter, the supply and the run's temperature.

The high-pass corner moves the way doc/highpass_spread.rst expects: slow transistors with
low capacitors at 0 C raise it, fast ones with high capacitors at 70 C lower it. In ECG the
crossing of fast transistors with high passives, 70 C and 1.62 V reads 33.5 mHz, under the
35 mHz minimum, for the same cause as the ECG row at the ends of the ranges (the 1/UT fall
of gm_s and the MIM density adding); it is listed with that row in signoff/pending.

Supply runs at ff, 70 C and 1.62 V
----------------------------------

In the crossings run on the mended servo before this one (commit 5fe1dee, with rst falling
on the first clk edge and ngspice's default charge floor), the supply run was void at the two
crossings with fast transistors at 1.62 V and 70 C: sync1, whose D input is tied low, went
to 1.1 V within the 0.2 ns time step in which the clock rose, and the synchroniser set rsti
at 2.15 ms (rc_low) and 3.25 ms (rc_high). In this run, with rst released a quarter period
before the edge and the charge floor of doc/failures/ci_time.rst, both ran through (5.46 uA,
the synchroniser's output at most 0.18 mV after release). Which of the two changes
removed the flip was not traced.
