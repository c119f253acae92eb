Servo CMFB with 34 degrees of margin
====================================

Symptom
  Once the loop-gain bench opened the servo's own common-mode loops, the integrator's CMFB
  (vsp and vsn against vcmi, driving the amplifier loads from the diode at cmn) crossed 0 dB
  at 62 kHz with 34 degrees of margin at tt, against the 55 degrees of the pm_cm row. Its DC
  loop gain is 38 dB (scratch copy of the stability bench at tt, clk high, EEG, 2026-12-24).

Cause
  In common mode, Cs connects each output only to a floating virtual ground, so the outputs
  carry about 1 pF of their own and the output pole sits high. The second pole is the large
  gate area of the amplifier loads (w=32 l=8 nf=8 per side) on the 25 nA diode at cmn, near
  the crossing.

Fix
  A 6 pF cap_mim_m3_1 from each output to vss. In the same scratch bench at tt, with the
  outputs' capacitance raised by 3 pF the margin was 57 degrees; four times the CMFB current
  with a diode four times wider gave 53 degrees; both together gave 76 degrees; 6 pF alone gave
  68 degrees at 17.5 kHz without more current, and was kept. The stability bench then gave 67.9
  (tt), 69.9 (ss_cold) and 65.7 degrees (ff_hot) for this loop, both ranges, both clock levels
  and both servo chopper states.
