Electrode offset range below the plan's
=======================================

Symptom
  The plan expects the servo's swing to cancel a little over 10 mV of electrode offset. The
  servo-hold bench holds the output within 15 uV with 3 mV of DC at the input at every corner
  (1.3 to 3.7 uV), but at 4.5 mV it does not: the output drifted 43 uV at tt and 50 uV at
  ss_cold over the window. At 6, 8 and 12 mV (tt) the bench stopped in its equilibrium search
  with "the servo does not move the mean output towards its null".

  Runs: ``signoff sim signoff/dilvox.toml servo_hold --schematic --corner tt,ss_cold
  --samples 0 --at electrode_offset=4.5m,6m`` on commit c3c6a61, and the same with 8m and
  12m at tt on commit 2d6cf04, 2026-12-24; the cells and the bench are the same in both.

What was measured
  The search's coarse runs give the mean output against the servo preset. With 3 mV in, the
  output rises by 1.39 V per volt of preset between presets of 0 and 0.1 V, and the hold
  point is at -0.218 V. With 4.5 mV in, the fine runs near a preset of -0.27 V give 2.1 V/V,
  and the search then started the measured run at -0.498 V, where the mean output was
  -0.25 V and the servo still moved at 94 mV/s. The cancellation is not linear in the servo
  output over this range, and the search, which steps on a straight line, does not find the
  hold point.

Cause
  Not traced. The transfer from servo output to input-referred cancellation grows with the
  servo output, and the servo's own Gm, a weak-inversion pair, is saturated once the mean
  output is more than about 0.1 V from its null, so neither the search's steps nor the
  servo's recovery behave as they do near 3 mV. Whether the servo can hold a larger offset
  from a start nearer its hold point was not run.

State
  The README and the datasheet give 3 mV as the electrode offset that the servo is shown to
  cancel. The range is open in signoff/pending as electrode_offset_range.
