The servo's own null sets the residual offset
==============================================

Symptom
  With the offset bench started at the servo's chopped equilibrium, mismatch samples at
  ss_cold and 0 C show residual offsets up to 49 uV against the 15 uV limit. The equilibrium
  itself is right: in those runs the servo output stands still over the window.

Cause
  In chopped operation the servo integrates the mean output against its own null and settles
  where the two are equal, so the residual offset is that null divided by the gain of 100.
  The chopped search for the null (``benches/equilibrium_search.inc``) found 0.60, 0.09,
  -0.15, 1.58, -0.80 and 4.62 mV at the output in six samples, and the measured runs that
  started there gave 5.3, 5.0, 2.6, 17.1, 6.6 and 49 uV (``signoff sim signoff/dilvox.toml
  offset --corner ss_cold --samples 6 --at temp=0`` on 2026-12-24). Where the null is small, the measured offset sits about 0.4 mV (output)
  from it, which is how closely the search finds the null. The spread of about 2 mV is more
  than the 1.5 mV that the limit leaves. CI's whole run of the same day, ten samples at each
  temperature, adds two samples at 0 C whose nulls are 70 and -39 mV (781 and 433 uV), far
  outside what the thresholds explain and outside the Gm's linear range; they are not traced
  yet.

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

  So the Gm pair and its loads carry the null one to one, and the divider, which a first
  estimate had blamed, does not count: its terminals sit at nearly one voltage, so its split
  hardly depends on its thresholds. Two attempts on the divider, made before this was
  measured, did not help: ladder units as stacks of four (16 times the area) gave nulls from
  -15 to 21 mV and halved the servo's rate, and a ladder 16 times wider gave -20 to 18 mV
  (six to eight samples each at ss_cold and 0 C). Why they made it worse was not traced; the
  wider ladder lowers the gain of the Gm output's common-mode loop.

Fix (not made yet)
  Sixteen times the area of the Gm pair and its loads would bring the spread to about a
  quarter, but would put about 100 pF of gate on the amplifier's outputs. The way out is to
  chop the servo's Gm, from its input to the divider's input, at a low rate derived from clk
  (about 100 Hz, where the switches' charge injection into the pA nodes stays below the
  signal currents), so that the pair's and loads' offsets reach the integrator as a square wave
  that it averages away. That adds a clock divider to dilvox_ctrl and changes the plan, so it
  waits for its own review. The offset row stays open.
