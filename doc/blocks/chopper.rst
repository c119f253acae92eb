Chopper
=======

The chopper is four CMOS transmission gates. During ph1 it connects ap to bp and an to bn,
and during ph2 it crosses them (ap to bn, an to bp). The same cell serves all four uses:
CHin at the electrodes, CHfb at the outputs, CHhp at the servo outputs and CHout between the
OTA and the integrator. Nfets sit on ph1/ph2 with their bulk on vss, pfets on ph1b/ph2b with
their bulk on vdd.

The hard case is a signal at mid-supply at ss, 1.62 V, 0 C. Standard-Vt gates have both
devices close to threshold there, and a w=1 gate measured 141 kohm at 0.81 V, so we use the
low-Vt devices. Their threshold also falls steeply with width (an nfet_01v8_lvt measured
23.7 kohm at w=1 and 4.97 kohm at w=3 at that point), which is why the gates are not built
from narrow fingers. With w=2.5 on both devices the gate stays below 5 kohm at 0.81 V, and the
longer pfet (l=0.35, the shortest the lvt pfet allows) makes the two channel charges about
equal near vdd/2, so the injected charge of a gate turning off onto 1 pF is below 0.5 mV there
at tt.

Note that the on-resistance peaks between vdd/2 and vdd/2 + 0.1 V at ss (7.3 kohm at 0.90 V
with vdd = 1.62 V). CHin and CHout never see that level at ss because their common mode
follows vdd/2. CHfb swings through it, where the resistance only adds a few ns to the
settling of Cfb.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Xn1 to Xn4, nfet_01v8_lvt
     - w=2.5 l=0.15
     - below 5 kohm in parallel with the pfet at 0.81 V, ss, 0 C
   * - Xp1 to Xp4, pfet_01v8_lvt
     - w=2.5 l=0.35
     - shortest lvt pfet, gate area that balances the nfet's channel charge near vdd/2

The cell carries no wire loads. In the drawn core they come from the extraction, and the
schematic top level gives CHout its own (Cw_chout_*).

Measured
--------

Scratch runs, not part of the sign-off. The on-resistance comes from a DC sweep of one gate
with 1 mV across it (``/tmp/dv_ctrl/ron_<corner>.sp``). The levels are those of the four uses:
0.1 V and 0.75 V are the limits of CHhp, 0.4 V is vcmi, vdd/2 is CHin and CHout, and
vdd/2 +- 0.5 V are the limits of CHfb.

.. list-table:: On-resistance of one gate (ohm)
   :header-rows: 1

   * - Signal level
     - tt 1.8 V 27 C
     - ss 1.62 V 0 C
     - ff 1.98 V 70 C
   * - 0.1 V
     - 312
     - 357
     - 293
   * - 0.4 V
     - 396
     - 527
     - 343
   * - 0.75 V
     - 690
     - 2357
     - 463
   * - vdd/2 - 0.5 V
     - 396
     - 454
     - 365
   * - vdd/2
     - 1141
     - 4362
     - 672
   * - vdd/2 + 0.5 V
     - 2353
     - 2876
     - 2069
   * - highest over 0 to vdd
     - 3197 at 1.14 V
     - 7304 at 0.90 V
     - 2150 at 1.41 V

The gate charge drawn from a phase net when one chopper switches on, with the signal nodes at
vdd/2, divided by vdd (``/tmp/dv_ctrl/cg_<corner>.sp``):

.. list-table:: Switched gate capacitance of one chopper (fF)
   :header-rows: 1

   * - Net
     - tt
     - ss
     - ff
   * - ph1 (two nfet gates)
     - 4.3
     - 4.0
     - 4.6
   * - ph1b (two pfet gates)
     - 4.8
     - 3.8
     - 6.1

The four choppers of the amplifier therefore load each phase net with about 16 to 24 fF. The
charge-injection figure above comes from ``/tmp/dv_ctrl/t7b.sp`` (one gate turning off onto
1 pF with 0.3 ns edges at tt): -2.0 mV at 0.4 V, -0.88 mV at 0.81 V, -0.45 mV at 0.9 V and
+1.5 mV at 1.3 V.

Design failures met
-------------------

- A standard-Vt gate of w=1 had 141 kohm at mid-supply at ss, 1.62 V, 0 C, because both
  devices sit near threshold with the body effect. The low-Vt devices fixed it.
- A two-finger lvt nfet of w=2 measured 10.3 kohm at that point against 8.2 kohm for a single
  finger of the same width, because the narrow-width shift of the threshold counts per finger.
  The gates use single fingers.
