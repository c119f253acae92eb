Noise estimate overflowed on a quiet device
===========================================

Symptom
  CI's whole run on fb378f4 (2026-12-25) gave no noise figure at ss_cold: the estimate
  stopped with ``OverflowError`` in ``band_power``. tt and ff_hot gave 0.530 and 0.570 uVrms.

Cause
  Some devices of the extracted core carry next to no noise (1e-57 to 1e-49 V2/Hz), and
  ngspice's density for them jumps by up to eight decades between two points near 10 kHz.
  The power law through such a pair has a slope of about 150, and ``f1 ** slope`` overflows a
  float. The servo's change moved the operating point enough to bring such a pair into the
  chopper window at ss_cold.

Fix
  ``band_power`` takes the power law relative to the segment's first point and in
  logarithms, which is the same integral. On the same run's raw files it gives 0.517 uVrms at
  ss_cold and the figures CI had printed at tt and ff_hot, to the last digit. A test holds a
  segment of 80 decades to its closed form.
