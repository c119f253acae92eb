OTA gates set by leakage instead of the bias element
====================================================

Symptom
  In the frozen benches the OTA gates sat far below vcmi: vgp at 0.194 V against
  vcmi = 0.405 V at tt, 0.094 V against 0.445 V at ss_cold and 0.182 V against 0.354 V at
  ff_hot (the EEG frequency-response deck, clk high, run on 2026-12-24). The level moved with
  gmin. At ss_cold the input pair then had its gates at 0.09 V.

Cause
  The bias element was a pair of diode-connected pfets with their wells on the middle node.
  With zero volts across each device it conducts only the subthreshold current at Vgs = 0,
  about 18 aA for 0.18 V, so it was 3e17 ohm at tt and about 1e19 ohm at ss_cold. The gate
  level was then set by the balance of the junction leakage on vg, and the reset switch
  (an nfet in the substrate) leaks the most. The kit's junction model gives a minimum
  diffusion (w=0.5, 0.145 um2) a reverse current of about 75 fA at 0.4 V and 70 C, and about
  1 fA at 27 C. Through elements of a few Tohm that alone would move the gates by a quarter of
  a volt at 70 C.

Fix
  The element is now a biased nfet in an isolated p-well tied to vcmi (modulator block note),
  and the reset switch sits beside it on the same drain diffusion in the same p-well. Every junction on
  vgp and vgn then sits at zero bias to vcmi, so the leakage pulls the gates towards vcmi and
  not away from it. The gate common mode is now within 0.15 mV of vcmi at tt, ss_cold and
  ff_hot.

  A zero-bias junction still has a conductance. At 70 C the gate node's shared middle
  diffusion contributes about 1.3 pS, so the element reads 0.58 to 0.66 Tohm at 70 C
  against 2.4 to 2.9 Tohm at 0 and 27 C. The 1 Tohm aim cannot be met at 70 C by any
  element whose gate-side terminal is a diffusion in this model.

  The first replica was a plain diode-connected nfet. At ff_hot the elements' current density
  needs a Vgs below the 0.1 V that keeps a diode-connected device saturated, and the diode
  drifted into triode. The replica's gate is therefore set by a follower from its drain. A
  standard nfet of w=0.42 l=20 made the operating point fail at ss (the bench's op fell back
  to a transient and stopped on a time step too small), so the elements use w=0.5 fingers.
