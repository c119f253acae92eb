High-pass corner at the ends of the supply and temperature ranges
===================================================================

Symptom
  The high-pass corner left its window at fast transistors and 0 C and at slow transistors
  and 70 C: 0.746 Hz (EEG) and 74.6 mHz (ECG) at ff, 0 C, 1.98 V, and 0.338 Hz and 30.4 mHz
  at ss, 70 C, 1.62 V. At one process and temperature it rose by about 16 % from 1.62 to
  1.98 V. The rows ran only at the locked corners, where the servo's 1/UT fall of gm_s and
  the MIM density cancel.

  Runs: ``signoff sim signoff/dilvox.toml ac_eeg`` (and ``ac_ecg``) ``--corner
  tt,ss_cold,ff_hot --samples 0 --at vdd=1.62,1.98 --at temp=0,70`` on commit a9852d9,
  2026-12-26, whose released points first let the frozen benches converge at those ends.

What was measured
  From the same runs' operating points and the servo's transfer at 10 Hz (a scratch copy of
  the deck with prints added), at tt:

  * the Gm pair's gm/I fell 18 % from 0 to 70 C (1/UT);
  * the core current fell 7.5 % from 0 to 70 C and rose 9.7 % from 1.62 to 1.98 V. ip_srv
    from the bias block was 1.2 times the reference current at 0 C and 1.06 times at 70 C,
    and each nfet step of the chain gained about 3.5 % from 1.62 to 1.98 V;
  * at 0 C and 1.62 V, the servo's transfer over its gm moved by 0.83 and 1.21 between ss,
    tt and ff, of which the MIM density explains 0.90 and 1.12;
  * K rose about 5.5 % from 1.62 to 1.98 V.

Cause
  The servo source in the bias block had 3.5 um fingers against the reference's 4 um ones,
  so the kit's width-dependent threshold made its ratio depend on temperature. The chain's
  nfet outputs sat one pfet diode below vdd while their diodes sat at one Vgs. The
  divider's 9-unit shunt was one 9 um device against 1 um branches, so the kit's corner
  threshold shift, which scales with a device's total width, moved the split by 0.93 to
  1.08 between ss and ff. These added to the 1/UT fall of gm_s, which the design keeps.

Fix
  ip_srv is a copy of the reference with its 4 um fingers, the chain's nfet steps are
  cascoded by stacked diodes, the divider is made of single w=1 units throughout, and the
  chain ratios (12, 11, 10) centre the EEG corner. The EEG corner then lies within 0.358 to
  0.640 Hz at every corner and end (doc/highpass_spread.rst), and the EEG row is met.

Attempts on the ECG row
  1. The fix above (commit 5fe1dee): 33.4 to 63.2 mHz, a spread of 1.90 times against the
     1.86 that the window allows. It misses 35 mHz at ss, 70 C, 1.62 V (33.4 mHz); every
     other cell is inside.
  2. lvt devices for the input step's cascodes, so that ip_srv and with it the bias
     source's supply dependence fall: 33.4 mHz at ss, 70 C, 1.62 V and 63.3 mHz at ff,
     0 C, 1.98 V, no change; dropped.

  3. An lvt pfet cascode on the servo source, its gate on the reference's, so that the
     source's drain stays the two devices' vsg difference below vdd: the source's vsd moved
     by 11 mV (ss, 70 C) and 47 mV (tt, 0 C) from 1.62 to 1.98 V, but the ECG corner read
     33.3 to 63.1 mHz, the same spread; dropped. Its operating points showed where the
     supply dependence is: the reference current itself rose 2.1 to 2.6 % (its nfet sink's
     drain is one pfet diode below vdd), the chain 0.6 %, and the rest of the corner's 5 to
     8 % rise, 2.5 to 3.8 %, lies in K and the divider. ``signoff sim`` of ac_eeg and ac_ecg
     at every corner and end, on commit 466afb9 with the cascode added (not committed),
     2026-12-26.

  What is left is the 1/UT fall of gm_s (25 to 27 % in ECG from 0 to 70 C) and 5 to 8 % of
  supply dependence, spread over the reference current, the chain, K and the divider as
  above. A core current that rises with absolute temperature would close the row; from a
  fixed bench current without a resistor, whose corner adds to the MIM density's, none was
  found. The row stays open in ``signoff/pending``.

The loop-gain bench's time-out
  Symptom: the whole ``.ci/run`` of commit ddb169b (the mended servo) gave no phase margins;
  its loop-gain run at ss_cold ended in its last frozen phase (ECG, clk low, servo chopper
  state 1).

  Cause: in that phase the first Newton pass from the released point does not converge on
  the mended servo. It runs its 5000 iterations out, which took 276 s in a run of that
  phase's .op alone, and spice3 gmin stepping then reaches the released state (servo
  chopper in state 1, synchroniser released, outputs at vdd/2, the bench's own checks
  passed). Every .ac of the Tian probes repeats that .op, so the phase alone would take
  about 40 minutes; the CI run's log ends in it, as a run does that the bench's default
  time-out of 30 minutes stops. Why the first pass fails from that point in the loop-gain
  deck, while the same point converged by first pass in the top-level deck that wrote it,
  was not traced.

  Fix: the loop-gain deck gives the first pass 300 iterations (``.option itl1=300`` after
  frozen.inc), so that phase's .op fails within seconds and gmin stepping takes over; every
  other phase still converged by first pass, and at tt and ff_hot all 56 loop figures were
  the same as with 5000 (scratch copies of the ``signoff sim`` decks, 2026-12-26). The bench
  also has a 60-minute time-out as a guard.
