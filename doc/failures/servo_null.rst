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
