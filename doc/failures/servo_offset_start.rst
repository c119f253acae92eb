Offset runs that did not start from their stored state
======================================================

Symptom
  With the chopped servo, the first mismatch runs of the offset bench at ss_cold and 0 C gave
  10 and then 90 uV in the same sample (sample 2), with 4 to 10 uV between the two halves of
  the window, although the servo's own rate in the window put the mean output within 1 uV of
  its null (``signoff sim signoff/dilvox.toml offset --corner ss_cold --samples 10 --at temp=0``,
  2026-12-24, stopped after that sample).

Causes
  Three faults of the bench set-up, found one after the other:

  1. The frozen .op that gave the common-mode levels missed its first pass with mismatch, and
     its transient fallback ran for more than 20 minutes at 0 C.
  2. The .ic held the servo's virtual grounds equal, while the servo amplifier holds them
     apart by its offset (0.50 to 0.57 mV in the samples seen) and by the servo output over
     its gain (about 1/97). In the first few hundred us the servo output stepped by about
     0.58 mV (the same step as after a release from reset), so the runs of the search did not
     hold the presets that they set, and the main loop started away from its mean.
  3. When the first Newton pass of a run's own .op failed, ngspice's transient fallback
     ignored the .ic: the measured run of sample 2 started with the outputs at 50 mV and the
     servo preset lost, and the run then measured the output at about no servo correction.

Fixes
  1. The search takes the common-mode levels from a 0.2 ms chopped run from the .ic, whose
     .op converges at once, and the virtual grounds' level from the dump node.
  2. The same short run measures the virtual grounds' difference once the amplifier has
     balanced, the two coarse runs give its change with the servo output, and every later
     run starts with the difference that its preset needs (ground_offset).
  3. The chopped benches give the first pass 5000 iterations (itl1), which made the failing
     .op of sample 2 converge with the .ic held, and each run stops with an error when its
     output common mode at t = 0 is more than 10 mV from vdd/2.
