Servo preset that moves the output the wrong way at ss_cold
============================================================

Symptom
  The servo-hold bench (3 mV DC in, servo preset to cancel it) finds no null at ss_cold: the
  mean output is -0.267, -0.218 and -0.908 V at servo presets of 0, 0.1 and 0.55 V
  (``signoff sim signoff/dilvox.toml servo_hold --corner ss_cold --samples 0`` on 2026-12-24),
  where at tt 0.1 V of preset moves it by -0.125 V, and the search stops on its sign check.
  With no DC input (the offset bench) the slope at ss_cold is -1.18, as it should be.

Cause
  Not found yet. The level dependence points at a block leaving its range at 1.62 V once the
  servo carries the 0.3 V that 3 mV of input needs: the auxiliary pair's tail, whose three
  stacked pfets have the least headroom there, is the first suspect.

Fix
  Not made. The servo-hold row stays open at ss_cold.
