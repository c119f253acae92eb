CI over its time limit
======================

Symptom
  The whole ``.ci/run`` of commit 2c71a65 did not end within CI's 7200 s: its sign-off spec
  phase alone took 6145 s, and the planted faults were still running when it was stopped.
  The landing run before it (e5d24f4, the same benches without the high-pass rows at the
  supply and temperature ends) took 6091 s whole. The 48 frozen .ac runs that those rows add
  take 15 to 33 s each, which does not explain the difference; why that run was so much
  slower was not traced.

What was measured
  * Cost per bench: in a clean clone of 2c71a65 with CI's eight cores busy, an EEG offset run
    (ss, 0 C, one mismatch sample) took 650 to 1020 s. The offset bench's 40 runs make about
    400 of the spec phase's roughly 700 run-minutes; the chopped and model benches, with
    their 30 ms runs, about 90 each.
  * Where a chopped run spends its time (1.2 ms of the offset deck at ss, 0 C, sample 1,
    ``rusage``): about 160 time points per clock period, of which about 57 fall in the 10 ns
    after each of the two clock edges, with steps of 0.1 to 0.3 ns while the kit cells of the
    control logic switch; 4.6 Newton iterations per point; three quarters of the time in
    device evaluation of the circuit's 900 or so transistors.
  * A 5 us maximum step in place of 2 us took 18 % of the points away and no time: the
    points between edges are cheap.

Cause
  The time-step control's charge floor, ngspice's chgtol (1e-14 C by default). The kit cells'
  internal nodes hold a few fC, so through every clock edge their charge error, not the
  circuit's voltages, sets the step.

Fix
  ``chgtol=1e-13`` in the sign-off configuration's spice options. Over 1 ms of the same deck
  run alone, the transient took 971 accepted points against 1525 and 25.2 s against 37.8 s,
  and the output and the servo output at its end agreed to 0.4 uV. Against runs of the
  default (both on the tree of 2c71a65, the older servo), ``signoff sim`` of 2026-12-26 gave:

  ==================================  ====================  ====================
  Figure                              default chgtol        chgtol = 1e-13
  ==================================  ====================  ====================
  offset, EEG, ss, 0 C, sample 1      4.912 uV              4.893 uV
  offset, EEG, ss, 0 C, sample 2      0.837 uV              0.860 uV
  pair_offset, samples 1 and 2        4.972, 0.784 uV       4.953, 0.807 uV
  ripple_pp, samples 1 and 2          3.319, 0.4446 mV      3.318, 0.4429 mV
  chopped gain40_db, tt               39.64 dB (CI)         39.641 dB
  model gain_error_db, tt             0.0646 dB (CI)        0.0650 dB
  ==================================  ====================  ====================

  The chopped 30 ms run at tt then took 9.4 minutes beside nine other runs.

  The same runs showed a race in the benches. Every chopped bench let rst fall on the first
  clk edge, so whether the synchroniser's first flop took the release at that edge or one
  period later was left to the solver's step. With the new floor the offset bench's release
  run released at 250 us instead of 150 us, and its reading 2 ms later fell past the run's
  end. rst now falls a quarter period before that edge in benches/chopping.inc,
  benches/equilibrium.inc and benches/startup.sp, as an asynchronous reset released clear of
  an edge would, and the synchroniser takes it at the edge in every run.

  The loop-gain bench had its own cost at ss_cold on the mended servo, a first Newton pass
  that ran 5000 iterations out before each of one phase's analyses
  (doc/failures/highpass_supply_temperature.rst).

Result
  The whole ``.ci/run`` then took 3611 s on commit 4670df9 and 3735 s on ec1839c (sign-off
  spec phase 2628 s, planted faults 1010 s), against 6145 s for the spec phase alone before.
  That is still about 2 minutes over the project's budget of 60 minutes on 8 cores, and is
  open in ``signoff/pending`` (ci_budget). The offset bench costs most: 186 of about 350
  core-minutes of the spec phase.

Lost clock edges
  A check of the final runs' waveforms (scratch copies of the CI decks of ec1839c with the
  clock, the phases, rsti and sph1 written out) found that ngspice-45 still lost the corner
  breakpoint of the clock's PULSE source on some rising edges and crossed the whole 1 ns edge
  in one 17 to 20 ns step: 8 of 140 edges in the offset run of sample 10 at ss, 0 C, and 51
  of 600 in the chopped run at tt, where the phases' dead time then read 0 ns and one servo
  chopper phase lasted 15 clock periods instead of 16. benches/clock.inc now has a second
  source with corners 2 ns and 1 ns ahead of every clock edge and on the edge's own corners;
  with it the same offset run resolved all 140 edges (dead time 3.3 to 3.8 ns, every servo
  phase 16 periods) and read 1.01 uV against 0.32 uV without it. The figures of runs before
  the guard, including the tables' run of 4670df9, come from runs that lost edges. No bench
  checks the edges or the divider's count itself yet (signoff/pending).

  With the guard, the start-up bench's readings at t_end = 3 ms found no point in a whole run
  (f122674): the guard puts a breakpoint on the clock edge at 3 ms, and the run stopped a
  rounding step short of it. The start-up run now goes 1 us past t_end; at tt, ss_cold and
  ff_hot it then read 1.93, 9.87 and 4.84 mV of common-mode error (signoff sim, 2026-12-26).

The landing run of 724f6f5 over 7200 s
  The landing run of 724f6f5 did not end within CI's 7200 s. Its sign-off folders, left in
  /var/tmp, put the spec phase at about 112 minutes: the folder was made at 18:46 and the
  planted faults' copies at 20:38. Its offset bench ran the locked row's ten samples in EEG and
  ten in ECG at 0 C and 70 C. In the run on 7f2467a, with twenty ECG samples, the offset
  bench's 60 runs took 43,612 core-seconds (EEG runs 450 to 690 s, ECG 630 to 1800 s), and the
  chopped and stability benches 3,321 and 2,522.

  What was measured, on 1 ms of the offset deck at ss, 0 C, sample 1: 34 s run alone and 35 to
  39 s with eight at once, so the cores do not slow each other much; 121 time points per clock
  period, 21 of them within 3 ns of each edge (the clock guard's breakpoints); about 4.2
  Newton iterations per point, and about 85 % of the iterations at the edges.

  Tried on a 0.5 ms calibration deck (the offset deck's first window at ss, 0 C, sample 1;
  2540 Newton iterations, 604 points):

  * ``chgtol=1e-12``: 17 % fewer iterations, not taken. It moved the servo's rate: EEG
    sample 2 at 0 C read its rate over the search's third run as 3.08 mV/s against 0.51, and
    the offset 18.07 uV against 3.30.
  * ``bypass=1``: 22 % less time, not taken: the servo output was 0.1 mV off after 0.5 ms.
  * ``abstol`` and ``vntol``: no change in the iterations. Gear integration: more.
  * ``trtol=20`` and a 5 us maximum step: 1907 iterations and 428 points, taken.

  ``signoff sim`` of the offset bench at ss_cold, samples 1 and 2, at both temperatures and
  in both ranges, on 724f6f5 with the new options (2026-12-30), against the spec phase of the
  run on 7f2467a:

  ======================  ===============  ===============
  Figure                  7f2467a (CI)     trtol=20, 5 us
  ======================  ===============  ===============
  EEG, 0 C, samples 1, 2  1.889, 3.296 uV  1.263, 3.203 uV
  EEG, 70 C               4.402, 0.011 uV  3.377, 0.022 uV
  ECG, 0 C                3.91, 3.185 uV   3.549, 2.719 uV
  chopped gain40_db, tt   39.64190 dB      39.64185 dB
  chopped residual_peak   19.572 %         19.585 %
  ======================  ===============  ===============

  The ECG search's third-run rates agreed within 0.009 mV/s. The runs took only 15 to 20 %
  less time (the EEG offset runs about 500 s, the chopped run at tt 867 s), so the offset
  search was made shorter too.

  The offset search (benches/offset.sp) now runs its first window at preset 0, where the
  amplifier with no signal stands within about 1 mV of zero output, instead of after two
  coarse and two fine search runs. A 1.6 ms run at preset 20 mV gives the servo's rate gain
  and the output's slope against the preset, from its difference with the window's first
  half servo period, and the Miller integrator's chopped-offset triangle, on which the window
  starts. The window's own rate gives its null; a window more than 4 uV (input-referred) from
  it is run once more at that null. The virtual grounds' start moved to
  benches/ground_start.inc, which the servo_hold bench's search includes too. A sample now
  costs 11.1 ms of chopped simulation in EEG (14.55 before) and 12.05 ms in ECG (22 to 32
  before), and 7.05 or 10.25 ms more when it runs again. Started at the mean output instead
  of on the triangle, the window's two halves differed by 1.56 uV and its ripple read 3.62 mV
  against 3.28. The same eight runs with this search (``signoff sim``, 2026-12-30, on the
  bench of 351dfde):

  ==========  =========================  ======================  =======================
  Run         trtol=20, former search    this search             ran again
  ==========  =========================  ======================  =======================
  EEG, 0 C    1.263, 3.203 uV            0.918, 0.880 uV         neither
  EEG, 70 C   3.377, 0.022 uV            9.098, 1.174 uV         sample 1
  ECG, 0 C    3.549, 2.719 uV            3.367, 3.303 uV         both
  ECG, 70 C   4.718, 0.069 uV            1.304, 1.358 uV         neither
  ==========  =========================  ======================  =======================

  Every run of this search ended within 2.5 uV of the null that its own rate gives; in the
  former search EEG sample 2 at 0 C ended 5.1 uV from it and EEG sample 1 at 70 C 8.3 uV.
  That sample's first window here stood 9.7 uV from its null and ran again; the second
  window read 9.10 uV, 2.2 uV from its null, so the 3.38 uV of the former search was a window
  off its null, not the sample's offset. ECG sample 1 at 70 C moved by 3.4 uV, more than its
  two null distances (2.65 and 0.28 uV) add up to; that was not traced. With eight runs at
  once the EEG runs took 314 to 339 s, 516 s with the second window, and the ECG runs 628 to
  722 s.

  The whole ``.ci/run`` on a clean clone of 351dfde (these benches; 2026-12-31, empty HOME)
  ended green but took 7301 s, past CI's 7200 s: sign-off spec phase 5390 s, planted faults
  1722 s. The runs of the spec phase used about 38,600 core-seconds (offset bench 23,030, of
  which the ECG runs at 70 C took 500 to 790 s each and 1265 to 1330 s with a second window;
  stability 3,191; model 2,986; chopped 2,927; servo_hold 1,949), and the last 650 s had only
  two or three runs left, the ECG runs at 70 C that had started last. A fault reruns its row at
  every corner with two jobs, so the wire-load fault ran the model bench at tt and ss_cold and
  then at ff_hot: two waves of about 15 minutes.

  So the fault now aims at a row of the same limit at tt alone (model_gain_tt; the patched
  copy read 0.247 dB there, against 0.2), and the ECG offset row comes first among the
  project's own rows, with 70 C before 0 C, so that its long runs start first.

  The whole ``.ci/run`` on a clean clone of 4d42471, with these two changes (2026-12-31, empty
  HOME), took 5458 s: spec phase 4407 s, planted faults 868 s. Its figures equal those of the
  run on 351dfde to the last digit printed; the one row added, model_gain_tt, read 0.0638 dB.
  Its runs used about 34,100 core-seconds, 19,791 of them in the offset bench.

  In one ECG run at 70 C (sample 9, run alone), the first window took 9.8 Newton iterations
  per time point (98,118 over 10,017 points, 610 s), and its gain run 4.6 (6,232 over 1,357);
  the ECG runs at 0 C and the EEG runs at 70 C cost about half as much per ms. The cause was
  not found.
