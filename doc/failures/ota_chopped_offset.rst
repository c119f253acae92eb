Chopped OTA offset set by devices other than the input pair
============================================================

Symptom
  Over the mismatch samples at ss_cold, the output ripple of the offset bench
  (offset.ripple_pp_mv) ran from 1.8 to 63 mV in CI's run of 2026-12-24. A ripple of 63 mV
  needs about 8 mV of offset at the OTA input, against about 0.3 mV for the input pair's area.

Cause
  Two things. In that run the OTA gates sat at 0.09 V against vcmi = 0.445 V, because the gate
  bias was set by leakage (doc/failures/gate_bias_leakage.rst), so the pair worked far from its
  design point. With the gates at vcmi, the offset is shared by the pair, the fold sinks and
  the controlled top sources. We measured each one's share in a chopped run at ss_cold without
  mismatch (25 cycles from release, peak-to-peak of the output over the last five), with 1 mV
  in series with one gate at a time:

  =============================================  ==============  ==========  ==============
  device (one side)                              ripple per mV   sigma Vt    share (sigma,
                                                 (mV pp)         (mV)        input, mV)
  =============================================  ==============  ==========  ==============
  input pair ``Xin_p`` (w=400 l=1)               5.32            0.29        0.29
  fold sink, one of four ``Xsink_p_*``, m=13     0.77            1.06        0.16 each
  controlled top source ``Xctl_p``               0.91            1.46        0.25
  fixed top source, one of three ``Xfix_p_*``    0.13            1.46        0.04 each
  aux tail, one of three ``Xaux_tp_*``           0.06            2.07        0.02 each
  aux device ``Xaux_p``                          0.02            7.7         0.03
  cascodes ``Xcn_p``, ``Xcp_p``                  below 0.02      about 1     below 0.01
  =============================================  ==============  ==========  ==============

  The sigma of each device is the kit's mismatch term for its area. The sinks are m=13 copies
  of a 0.5 um unit, and an m= copy shares one draw, so each series member carries the sigma of
  one unit (1.06 mV) where thirteen real units give 0.29 mV. The sink stacks then carried as
  much offset as the input pair.

Fix
  The sinks carry mult=13 beside m=13, which scales the one draw to the spread of thirteen
  units, as the input capacitors already do with mult=100. With that and the gate bias fixed,
  ten fixed-seed samples at ss_cold (seeds 1 to 10, the same chopped run) give a ripple of 0.91
  to 6.4 mV, against 0.60 to 8.2 mV with the gate bias fixed but the sinks at one draw. The
  controlled top sources are now the largest term after the pair. Their length follows the
  cmfb's w=2 l=2 control mirror, so they were left as they are.
