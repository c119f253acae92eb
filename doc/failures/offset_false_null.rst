Offset search aimed at a false null
===================================

Symptom
  The first form of the offset bench gave 4.2 to 272 uV over mismatch samples at ss_cold, and
  the servo-hold bench 1079 uV at ss_cold, while the slope of mean output against servo
  preset that its two runs measured ranged from -1.25 to +0.26 where about -1.2 is right.

Cause
  That search took the servo's null from the frozen .op (the output that the frozen DC loop
  settles at) and put the preset where the chopped output would equal it. With mismatch the
  .op's first pass fails and ngspice's transient fallback ends in states that hold the servo
  at a false null, so the search aimed at the wrong point, and the servo then drifted during
  the window. In one sample the .op's null was 0.61 mV by the fallback and 0.14 mV where the
  first pass converged.

Fix
  ``benches/equilibrium_search.inc`` no longer reads the null from the .op. Two chopped runs
  give the output's slope against the preset, and two runs near zero output measure how fast
  the servo output moves; the null is where that rate is zero. The runs start from an .ic that
  holds the synchroniser released, so an .op that ends in reset only costs its common-mode
  levels. At tt the servo output then moves by 0.3 uV over the window.
