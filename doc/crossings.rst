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
--out build/crossings`` (run with ``-j 2``), on the schematic of commit 5fe1dee,
2026-12-26. Nothing was left out and every failure is listed.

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
startup_dm (50 mV)     3.0e-8    4.5e-8          6.2e-8             4.4e-8
idd (24 uA)            5.30      void            5.73               void             see below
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

At the two crossings with fast transistors at 1.62 V and 70 C, the supply run is void: the
reset synchroniser left its released state at 2.15 ms (rc_low) and 3.25 ms (rc_high) into
the chopped run, and the bench stopped as it should. The same bench at ff_hot_low_supply
on commits e5d24f4 and a9852d9, before the servo's mending, ran through (5.46 uA, the
synchroniser's output at most 0.4 mV). A copy of the rc_low deck that writes the logic's
nets and ends at 2.3 ms (scratch, not a project bench) flipped at 2.05 ms instead: within the
0.2 ns time step in which clkp rose, sync1, whose D input is tied low, went to 1.1 V, and
the synchroniser then set rsti. In the same step the flop's master node, which holds the
inverted D at 1.62 V, fell to 0.24 V, and it fell to 0 V by the next. A flop with its input
tied low cannot take a 1, so the edge was not resolved by the time step and these runs are
void. What in the mended servo changes the run's time steps at that edge was not traced.
The two crossings' supply runs are listed as ``crossings_supply_low_supply`` in
signoff/pending; start-up ran through at both, from its supply ramp.
