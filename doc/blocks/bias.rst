Bias
====

The bias block takes the 250 nA bench current into an nfet diode and hands each block its own
100 nA, as a sink (``in_*`` ports) or as a source (``ip_*`` ports). Every block then makes its
own gate and cascode voltages, so each designer sizes the devices that set noise and headroom
in the block itself. Every nfet mirror finger is w=2 l=8 (50 nA) and every pfet finger w=4 l=8
(50 nA), so the ratios are finger counts.

The servo's source (ip_srv) is the one exception. Its two fingers are 3.5 um wide instead of
4 um, so it gives about 96 nA (93 nA at ss_cold, 99 nA at ff_hot). That current sets the servo's Gm, and the value centres the
high-pass corner in its window over the corners (see the high-pass spread note). The narrow
fingers track the 4 um reference to within the few percent that matters there.

Two references come from the block as well. ``vocm`` is vdd/2 from two equal pfet diodes in
series, each in its own well, which split the supply exactly whatever their current (about
0.1 nA at ss and 0 C, 30 nA at ff and 70 C). A 120 fF MIM unit holds it against coupling.
``vcmi`` is the drop of an lvt nfet diode at 50 nA, about 0.4 V. It sets the common mode of the
OTA gates and of the servo outputs. The lvt device moves in the safe direction at the slow
corner, where the input pair's larger threshold needs a lower gate level.

.. list-table:: Scratch run, not part of the sign-off (ideal loads on every output)
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.62 V, 0 C
     - ff, 1.98 V, 70 C
   * - sink outputs (nA, 1.8 V on the drain)
     - 108
     - 106
     - 110
   * - source outputs (nA, 0.55 V on the drain)
     - 102
     - 98
     - 105
   * - vocm (V)
     - 0.900
     - 0.810
     - 0.990
   * - vcmi (V)
     - 0.405
     - 0.445
     - 0.354
   * - current from vdd, outputs included (uA)
     - 1.35
     - 1.31
     - 1.50

Design failures met
-------------------

A single w=10 reference diode against w=4 outputs gave 92 nA outputs, because the kit's
narrow-width shift differs between the two. Equal fingers fixed it.
