The servo's own null sets the residual offset
==============================================

Symptom
  With the offset bench started at the servo's chopped equilibrium, mismatch samples at
  ss_cold and 0 C showed residual offsets up to 49 uV against the 15 uV limit. The equilibrium
  itself was right: in those runs the servo output stood still over the window.

Cause
  In chopped operation the servo integrates the mean output against its own null and settles
  where the two are equal, so the residual offset is that null divided by the gain of 100.
  The chopped search for the null (``benches/equilibrium_search.inc``) found 0.60, 0.09,
  -0.15, 1.58, -0.80 and 4.62 mV at the output in six samples, and the measured runs that
  started there gave 5.3, 5.0, 2.6, 17.1, 6.6 and 49 uV (``signoff sim signoff/dilvox.toml
  offset --corner ss_cold --samples 6 --at temp=0`` on 2026-12-24). CI's whole run of the same
  day, ten samples at each temperature, added two samples at 0 C whose nulls were 70 and
  -39 mV (781 and 433 uV).

  Which devices set it was measured at tt without mismatch, by putting 1 mV in series with one
  gate at a time and finding the null again with the same search:

  ========================================  ==========================
  device (one side)                         null at the output per mV
  ========================================  ==========================
  Gm pair, ``Xcore_p`` (w=80 l=10)          -1.05 mV
  Gm load, ``Xload_p`` (w=40 l=20)          -0.97 mV
  integrator amplifier, ``Xamp_p``          0.44 mV
  divider shunt, ``Xsh0_p``                 0.01 mV
  divider branch, ``Xeeg_p``                below 0.01 mV
  output common-mode sensor, ``Xcma_sig``   below 0.01 mV
  ========================================  ==========================

  So the Gm pair and its loads carried the null one to one. The divider does not count: its
  terminals sit at nearly one voltage, so its split hardly depends on its thresholds.

Attempts
  1. Ladder units as stacks of four (16 times the area): nulls from -15 to 21 mV, and the
     servo's rate halved (six to eight samples at ss_cold and 0 C).
  2. A ladder 16 times wider: nulls from -20 to 18 mV (same samples). Why both made it worse
     was not traced; the wider ladder lowers the gain of the Gm output's common-mode loop.
  3. The Gm chopped at clk/32 from its gates to the divider's input, with the pair cut to
     w=16 l=2 per side (40 fF at its input port), and the search adapted to the servo
     chopper. This is the present design; its figures are in the servo's block document.

Fix
  The chopped Gm turns the pair's and loads' offsets into a square wave on Cs, so only the
  amplifier's offset through the divider, the servo chopper's charge injection and the leakage
  at the virtual grounds remain in the null. In a scratch run of the servo alone at ss_cold and
  0 C (three mismatch seeds, swaps every 1.6 ms against every 50 us), the chopper's injection
  reached Cs as about 0.0004 fC per swap (0.004 fC at the divider's input), which is
  about 3 uV of null at the output.

  With the chopped Gm, the offset bench met the offset row on every sample:
  ``signoff sim signoff/dilvox.toml offset --samples 10`` (ss_cold, 0 and 70 C, schematic,
  commit 73da1e9, 2026-12-24) gave 0.013 to 5.1 uV at 0 C and 0.067 to 3.4 uV at 70 C, with
  a ripple of 0.69 to 4.6 mV and a step at release of 1.3 to 9.3 uV.

  With the core extracted, CI's run on commit 9667476 (2026-12-24) gave 0.77 to 10.4 uV at
  0 C and 0.06 to 14.4 uV at 70 C, still within 15 uV. Two samples rose well above their
  schematic figures: sample 5 at 0 C from 4.0 to 10.4 uV, with its servo settled (0.7 uV of
  input-referred distance from its null), and sample 7 at 70 C from 1.9 to 14.4 uV, whose servo
  was still 4.4 uV from its null in the window. Which part of the extracted core moves the
  null was not traced.

ECG range at 70 C
-----------------

Symptom
  The offset bench ran the EEG range alone. In the ECG range (divider 100) at ss, 1.62 V and
  70 C, three of the first eight samples missed the 15 uV limit: 0.11, 2.15, 18.7, 5.77, 7.39,
  4.38, 24.5 and 19.2 uV for samples 1 to 8 (``signoff sim signoff/dilvox.toml offset
  --corner ss_cold --samples 10 --at temp=70 --at range_level=1`` on commit 5326005 with the
  ECG row added, extracted core; samples 9 and 10 were stopped before they ran). The servo
  was at its equilibrium in those runs (0.07 to 8.1 uV of input-referred distance from its
  null), so the null itself had moved: -1.88, -2.39 and +1.92 mV at the output for samples
  3, 7 and 8.

Cause
  We read the servo's null at DC on the servo alone with its bias block: outputs held equal
  by sources, each frozen servo phase solved by two operating points, and the two phases'
  nulls averaged, for mismatch seeds 1 to 10 (scratch decks on the sign-off corner files,
  not kept in the tree). The draws are not those of the bench's samples, since the decks
  differ, but the spread matches: nulls up to 4.3 mV at the output in ECG at 70 C, against
  0.74 mV in ECG at 0 C and 0.54 mV in EEG at 70 C.

  At 70 C the n+ junctions on the 1/100 branch leak. The branch was five w=1 l=20 nfets
  in series, each with its own contacted diffusions, so its four inner nodes leaked 0.27 pA
  each, and the virtual grounds another 0.41 pA (the two ladder outputs and two reset
  switches). In seed 7 the top device of the chain carried 1.47 pA and the virtual grounds
  sat 59 mV below the dump node, so the chain ran near its saturation current. There it
  passes a differential input poorly and is steep against its own output voltage, so the
  integrator amplifier's offset across the virtual grounds, and the chain's mismatch, need a
  large Gm output to balance. The same reading with the amplifier's offset removed by
  chopping it (a diagnostic only) left up to 2.9 mV, which is the share of the ladder.

Attempts
  4. The whole servo chopped up to Cs: the Gm's output chopper moved behind the divider onto
     the virtual grounds, and the integrator amplifier chopped at its gates and drains. The
     DC reading fell to 0.05 mV, but the bench, which sees the switches' charge, gave 32,
     24, 0.44, 14, 19 and 13 uV for samples 1 to 5 and 8 at ss_cold, 70 C, ECG, with nulls of
     -3.1 to +0.05 mV, mostly negative. Eight switches now put their charge on the virtual
     grounds undivided, where before it reached them through the divider. That the charge
     set these nulls is an estimate, not traced. The change was dropped
     (doc/design_review.rst).
  5. Leakage compensation with p+ diffusions on the virtual grounds: 0.6 um2 per side only
     moved their common mode from -58 to -34 mV, and 1.5 um2 drove it 1.16 V above dump,
     because the chain cannot sink the surplus. Too narrow a window over the corners to use.
  6. A ladder twice as wide: nulls up to 2.5 mV (DC reading), worse, because the amplifier's
     offset then meets a larger conductance.

Fix
  The 1/100 chain is drawn as one stack whose inner diffusions carry no contact (w x 0.28 um
  each), and its last device shares its virtual-ground diffusion with the EEG branch. The
  integrator amplifier's pair has four times its former area (w=384 l=4 per side) and its
  loads twice theirs (w=64 l=8). The loads grow less because their gates set the pole of
  the servo's CMFB loop. The DC reading then gave at most 1.07 mV at the output in
  ECG at 70 C, 0.44 mV in ECG at 0 C, 0.28 mV in EEG at 70 C and 0.29 mV in EEG at 0 C.

  CI's whole run on fb378f4 (2026-12-25) gave 0.72 to 8.85 uV at 0 C and 0.03 to 11.6 uV at
  70 C in EEG, where sample 7 at 70 C had read 14.4 uV before. In ECG the runs whose servo
  stood within 7.7 uV of its null read 0.04 to 14.3 uV at 0 C (nine samples) and 1.0 to
  13.5 uV at 70 C (seven), against 18.7 to 24.5 uV for three of eight samples before. Four
  ECG runs (sample 7 at both temperatures, samples 9 and 10 at 70 C) ended 19 to 49 uV from
  their null, because the equilibrium search, cut to two fine runs so that CI could pay for
  the ECG samples, does not settle the ten times slower ECG servo. Their offsets are not
  measured, and the ECG row stays open until the search is made reliable there. Sample 10 at
  0 C, settled, reads 14.3 uV, so the ECG margin at 0 C is thin too, for a reason the DC
  reading (at most 4.4 uV at 0 C) does not show; it was not traced.

The ECG search did not reach the servo's operating point
--------------------------------------------------------

Symptom
  In the whole run on f122674 eight of the twenty ECG offset runs ended 11 to 39 uV
  (input-referred) from the null that their own window rate gave. ``signoff sim
  signoff/dilvox.toml offset --corner ss_cold --samples 10 --at temp=0,70 --at range_level=1``
  on 3e11692 (2026-12-26) repeated it: the search put sample 9 at 0 C at a null of 37 uV,
  and the window run started there read 39.0 uV with a rate that put its null near 6 uV.

Cause
  Two things biased the servo's rate, which the search turns into a null through a rate gain
  of about 0.24 per s in ECG (0.24 mV/s of servo output per mV of mean output), so that
  0.1 mV/s of error moves the null by about 4 uV.

  - The ECG section of the divider is slow. Its 1/10 shunt stacks and the 1/100 chain are
    long stacks of w=1 l=20 units at pA currents, and each run starts with them at the DC
    state of the first servo chopper phase. In a run of the servo alone (bias block, outputs
    held 3 mV apart by sources, servo phases from pulse sources, one mismatch draw at ss,
    0 C; scratch deck, not kept) their nodes relaxed to the chopped state by a factor of
    about 0.62 per 1.6 ms half period, a time constant of about 3 ms, and the servo's charge
    rate over its first period read 26 % under its settled value. The search read its rate
    over the first period of its run.
  - ngspice's default absolute current tolerance is 1 pA, and near its null the servo
    integrates a few fA. Sample 4 at 0 C, run on for 25 ms from its window's start, settled
    at a rate of -0.70 mV/s with the default tolerance and at -0.50 mV/s with 1e-15 A and
    with 1e-16 A, which agreed within 0.03 mV/s over six periods.

  A third, smaller, error stays: the search's rate gain comes from a second run 20 mV of
  preset away, and near the null the local gain can differ from it. Sample 4 at 0 C moved
  at -0.53 mV/s with a mean output of 15.40 uV and at +0.43 mV/s with -8.06 uV, a local gain
  of 0.41 per s against the search's 0.235.

Fix
  The offset bench sets ``abstol=1e-15``. In ECG the search's first fine run reads its rate
  over the period that starts at 6.55 ms (the run goes to 9.85 ms instead of 3.45 ms), and
  the window run goes on to 10.25 ms so that its own rate is read from 6.95 ms. The second
  fine run keeps its early window: its start transient comes from the Gm's chopped offset,
  the same in both runs, and cancels in the difference of their rates. An ECG window whose
  own rate puts it more than 4 uV from its null is run once more, from the null given by the
  secant between the search's first fine run and that window.

  With the first two changes (the same twenty ECG runs, 2026-12-26, before the second window
  was added) eighteen runs ended within 3.2 uV of the null that their window rate gives and
  read 0.01 to 7.9 uV. Sample 4 at 0 C read 15.40 uV, 22.7 uV from that null, and sample 4
  at 70 C read 6.50 uV, 12.6 uV from it. In four further runs of sample 4 at 0 C at fixed
  presets, rates read over their third period, the rate changed sign between mean outputs
  of 1.8 and 15.8 uV, so its 15.40 uV was the search's error and not its offset. With the
  second window (``signoff sim signoff/dilvox.toml offset --corner ss_cold --samples 4 --at
  temp=0 --at range_level=1``, 2026-12-26) it read 6.51 uV, 0.56 uV from its null, and
  samples 1 to 3, which did not need it, read as before.

  In the whole run on 8af397b (2026-12-26; its benches are those of 1784f90) the ECG runs
  read 0.11 to 7.89 uV at 0 C and 0.01 to 9.08 uV at 70 C, and eighteen of the twenty ended within 3.2 uV of their own null.
  Three ran the second window: sample 4 at 0 C (15.40 uV before, 6.51 uV after, 0.56 uV from
  its null), sample 2 at 70 C (-4.09 uV, 4.9 uV from the secant's null; then -9.08 uV, 0.43 uV
  from its null) and sample 4 at 70 C (-6.50 uV; then -1.30 uV, which the secant had put at
  its null but whose own rate puts it 10.1 uV away). So at 70 C the settled rates of two
  windows of one sample can still disagree by about 0.25 mV/s, about 10 uV of null, for a
  cause not traced; the largest figure the row can hide that way is sample 4 at 70 C, whose
  null lies within 11.4 uV of zero by either window's rate.

  The cost: the spec phase of that run took 2936 s, against 2628 s on ec1839c, and the
  offset bench 223 core-minutes (136 in its ECG runs) against 186.

  This search, with its two coarse and two fine runs and the secant, was replaced for CI's
  time by a first window at preset 0 that runs once more at its own null, in both ranges
  (doc/failures/ci_time.rst, "The landing run of 724f6f5 over 7200 s").

What sets the ECG null
----------------------

  A DC reading of the servo alone (bias block; outputs driven from the servo output by
  sources, so that the op closes the servo loop; each servo chopper phase solved by an
  operating point and the two nulls averaged; twenty mismatch draws at ss, 1.62 V; scratch
  decks, not kept, so the draws are not the sign-off samples) put the null at the output
  close to a multiple of the integrator amplifier's offset, read across the virtual
  grounds:

  =====  ====  =========================  ===================  ==================
  range  temp  null per amplifier offset  largest null, input  rms left after fit
  =====  ====  =========================  ===================  ==================
  EEG    0 C   -0.50                      5.5 uV               0.5 uV
  EEG    70 C  -0.44                      5.5 uV               0.7 uV
  ECG    0 C   -0.96                      10.9 uV              0.7 uV
  ECG    70 C  -1.22                      13.5 uV              3.7 uV
  =====  ====  =========================  ===================  ==================

  The amplifier's offset over the draws was 0.45 to 0.51 mV rms, so in ECG it sets most of
  the null. Two changes were read the same way and not taken, because neither was run
  through the benches: amplifier loads of three stacked w=4 l=20 units, with a diode of three
  stacked w=1 l=20 units (about the same gate area, a W/L sixty times lower), lowered that
  offset to 0.34 to 0.35 mV rms in the draws read (the reading at 70 C in ECG was not
  finished); their lower gm per current would also lower the pole at the CMFB's gate node,
  which sets pm_cm, and that was not run. A 1/100 chain of nine units with a nine-stack
  shunt and a ten-unit series device lowered the ECG ratio at 0 C to -0.68 and raised it at
  70 C to -1.45.

The virtual grounds started off their DC level
----------------------------------------------

Symptom
  The offset bench started the servo's virtual grounds (xservo.vgp, vgn) at the dump level.
  Their common mode is the servo's slowest state: nothing drives it, junction leakage pulls it
  down and the divider's conductance to the dump level holds it, with a time constant of
  seconds. Started at the dump level, it drifted down through every run, at about 5 mV/s in
  ECG at 70 C, and the figure depended on that start. Sample 2 at ss, 1.62 V, 70 C, ECG read
  9.08 uV from the dump level (``signoff sim signoff/dilvox.toml offset --corner ss_cold
  --samples 2 --at temp=70 --at range_level=1`` on e47a961, 2026-12-30) and 0.68 uV with the
  virtual grounds started at their DC level, 26.7 mV lower (the same command with the bench of
  2cfdcf5).

Cause
  The two 1/100 chains carry the common mode's offset from the dump level as current, and
  their mismatch turns part of it into a differential current that the Gm must cancel. So
  each sample's null moves with the level at which the common mode stands, by several uV in
  ECG at 70 C, where that level is 22 to 31 mV below the dump level.

Fix
  The search now starts with a run whose clock is held (period 1000 s; now in
  benches/ground_start.inc) for 400 s, in steps of up to 40 s, which takes the common mode to its DC
  level. Every later run starts the virtual grounds there, apart by the amplifier's offset as
  before. The servo output drifts to the null of the held phase during that run, up to about
  0.5 V, and the level moves with it: in sample 15 at 70 C it read -37, -25, -33 and -30.5 mV
  at 20, 50, 100 and 400 s and -30.3 mV at 1000 s (scratch run of that sample's deck). A first
  version that ran 200 s and asked for 0.1 mV of stillness over its last 50 s stopped that
  sample, so the run now lasts 400 s and the level must stand within 1 mV over its last
  100 s. In the spec phase of the whole run on 7f2467a (below) the level read -4.2 to
  -10.4 mV at 0 C and -22.0 to -30.5 mV at 70 C in ECG, -4.0 to -12.3 mV and -1.8 to
  -12.0 mV in EEG, and in a run of the servo_hold bench -5.1, -9.5 and -7.6 mV at tt,
  ss_cold and ff_hot (EEG). The release run starts in reset, where the virtual grounds are tied to the
  dump level, and starts them there.

The ECG null at the servo's operating point
-------------------------------------------

Symptom
  With the virtual grounds started at their DC level, the spec phase of a whole ``.ci/run``
  on a clean clone of 7f2467a (2026-12-30, stopped before its end for time) read the ECG
  offset at ss, 1.62 V, 0 C as 0.10 to 10.92 uV over samples 1 to 10 and up to 19.16 uV over
  samples 11 to 20: sample 18 read 14.57 uV and sample 20 19.16 uV, the latter 8.9 uV from the
  null that its own rate gives after its second window. At 70 C samples 1 to 10 read 0.30 to
  14.82 uV (sample 10) and samples 12 and 13 5.43 and 2.94 uV; the others had not finished. A run
  of sample 15 at 70 C with the same bench read 6.21 uV. The EEG runs of the same
  phase read 0.01 to 5.28 uV, with a release step of at most 14.7 uV.

Cause
  As "What sets the ECG null" above reads it, the ECG null is mostly the integrator
  amplifier's offset as the divider carries it to the output. In ECG the virtual grounds see
  the node n1 behind the series switch, and the Gm's current has to build the amplifier's
  offset there, so the null per mV of offset goes as 1/(Gm times the transimpedance from the
  Gm output to n1). That transimpedance is about half of what ep offers in EEG. The level of
  the virtual grounds' common mode adds its own part through the chains' mismatch.

Attempts
  All read on the servo alone at DC, as in "What sets the ECG null", on twenty seeds at ss,
  1.62 V with paired draws (each copy of the cell kept the draws of its unchanged devices;
  scratch decks, not kept; their draws are not the bench's samples). The unchanged servo read
  a null per amplifier offset of 1.83 at 70 C and 1.04 at 0 C in ECG, and at most 15.6 and
  8.9 uV input-referred.

  1. A wide series switch (11 units), a shunt of nine stacked units (9 copies each) and a chain
     of nine units, which keeps 1/10 at each step and gives n1 about the transimpedance of ep
     in EEG: 1.22 at 70 C and 0.69 at 0 C, at most 8.1 and 5.9 uV, with the split at 1/101.6
     at 70 C (1/101.9 before). But the longer stacks slow the ECG section's start. In a
     chopped run of the servo alone (ss, 0 C, outputs held 3 mV apart, seed 1) the servo's
     rate over its first seven chopper periods read -1.91, -0.87, -0.66, -0.59, -0.56, -0.55
     and -0.54 mV/s, against -1.00, -0.52, -0.50 and -0.50 for the unchanged servo. The ECG
     search reads the rate over the third period, where this divider is still 0.12 mV/s off
     its settled rate (about 5 uV of null), and waiting two periods more would add about
     13 ms to each ECG run.
     Its bench runs were stopped before any sample finished.
  2. One chain of eleven units straight from ep, with no series switch or shunt: 1.07 at
     70 C, at most 11.6 uV; its eleven-unit chain starts more slowly still. Not run chopped.
  3. A one-unit shunt with the nine-unit chain: at most 13.3 uV at 70 C, and a chopped start
     as slow as the first (-1.74, -0.78, -0.61, -0.55 and -0.52 mV/s), so the chain's length
     sets the start transient.
  4. Integrator loads of stacked l=20 units with up to twice the gate area: at most 15.2 to
     18.1 uV at 70 C. One load moves the amplifier's offset by about 1 mV per mV and one pair
     device by 1.00, and the pair holds a third to a half of the offset's variance, so new
     loads alone cannot halve it. Their lower gm per area put the pole at the CMFB gate node
     (cmn) at 10 to 29 kHz against 37 to 44 kHz, next to the CMFB loop's crossing near
     17.5 kHz.

State
  Not mended. The first attempt halves the DC null, but its ECG runs would need longer rate
  windows or a start of the ECG section at its chopped state, and its circuit has not been
  through the benches. The ECG offset row runs the locked row's ten samples, because the
  whole run with twenty at each temperature would have gone past CI's 7200 s; its ECG runs
  took 10 to 16 minutes each on the eight busy cores. Samples 11 to 20 are open in
  ``signoff/pending``.
