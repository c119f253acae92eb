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
