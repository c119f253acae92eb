Servo preset cleared by the reset synchroniser at ss_cold
=========================================================

Symptom
  The servo-hold bench (3 mV DC in, servo preset to cancel it) found no null at ss_cold: the
  mean output was -0.267, -0.218 and -0.908 V at servo presets of 0, 0.1 and 0.55 V
  (``signoff sim signoff/dilvox.toml servo_hold --corner ss_cold --samples 0`` on 2026-12-24),
  where at tt 0.1 V of preset moves it by -0.125 V, and the search stopped on its sign check.

Cause
  The reset synchroniser flipped inside runs whose time step crossed a whole clock edge. With
  rst held low, rsti went high for one clock period at 2.95 ms in the run at the 0.55 V
  preset, and the reset cleared the servo preset, so that run's mean output belonged to a
  different servo state. With a 0.2 us maximum step rsti stayed low and the same run gave the
  expected mean output of -0.368 V. We had first suspected the headroom of the auxiliary
  pair's tail, which the reruns cleared.

Fix
  The bench clock now has 1 ns source edges that ngspice steps through, and every chopped run
  stops with an error when rsti leaves its released state after release (see the note on
  chopped runs that stepped over the clock edges). The servo-hold bench was rerun at ss_cold
  with that clock and the chopped servo; its figures are in the servo's block document.
