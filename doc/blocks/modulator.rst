Input modulator
===============

The modulator is the capacitor network around the OTA gates. CHin chops the electrode signal
onto the bottom plates of Cin (100 units of 120 fF per side), whose top plates are vgp and
vgn. CHfb chops outp/outn onto the bottom plates of Cfb (one unit per side), and CHhp chops
the servo outputs vsp/vsn onto vap/van, which drive the bottom plates of Chp (one unit per
side) and the OTA's auxiliary pair. All three choppers are ``cells/chopper.sp``. During ph1,
inp feeds the Cin of vgp, outp feeds the Cfb of vgp and vsp drives vap, and ph2 crosses all
three, so the feedback through Cfb stays negative in both phases. Every top plate is on the
high-impedance vg side and every bottom plate on the chopper side.

Cin is one MIM instance with the unit's w=7.6 l=7.6 and m=100. An AC check showed that ngspice
multiplies the kit subcircuit (12.01 pF against 120.1 fF for one unit). We also pass
mult=100, which the kit model uses only to scale its mismatch term to the area of the whole
array.

The DC level of vgp and vgn is set by one biased nfet per side (nfet_01v8, w=0.5 l=20) from
the gate to vcmi. It sits in an isolated p-well (deep n-well) whose p-well is tied to vcmi, so
every junction on vgp and vgn is at zero bias. The element and the side's reset switch are
drawn as two gates on one shared drain diffusion, the gate node, which is the smallest
junction we can put there. A reverse-biased diffusion of that size leaks about 75 fA
at 70 C in the kit's model, which through a few Tohm would move the gate common mode by a
quarter of a volt (``doc/failures/gate_bias_leakage.rst``).

The elements' gate (gate_bias) is set by a replica. Four lvt nfets in series, gated by vcmi,
mirror the lvt diode that makes vcmi and sink about 0.5 nA from a pfet diode. Its mirror
(w=0.5 l=20) feeds a few pA into the replica, a wide short nfet with its source and well on
vcmi. An lvt follower drives gate_bias from the replica's drain, so the replica stays
saturated whatever the sign of its Vgs. At ff_hot the elements run with their gate about
0.13 V below vcmi, and a diode-connected replica cannot do that. The elements then conduct
at a fixed fraction of the replica's current density, and their resistance follows the bias
current and UT rather than a threshold voltage.

During reset the switch beside the element (Xrst_gp, Xrst_gn, gate on rsti) ties vgp and vgn to vcmi
through about 0.3 Mohm. After the supply ramp the gates would otherwise take seconds to come
down from about 0.94 V, and until then the OTA tail has no headroom. Both ends of each switch
sit at vcmi in operation, so the open switch carries no current, and its charge injection on
release is common mode. gate_bias does not move with rsti, so the frozen benches' released
operating point is reached from the reset state in one Newton pass.

The cell carries no wire loads or bottom-plate capacitors of its own. The modulator is part
of the drawn core, and every sign-off bench takes those from the core's extracted layout
(doc/blocks/dilvox_core.rst).

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Xcinp, Xcinn, cap_mim_m3_1
     - w=7.6 l=7.6 m=100 mult=100
     - 12 pF per side, gain of 100 against Cfb
   * - Xcfbp, Xcfbn, cap_mim_m3_1
     - w=7.6 l=7.6
     - one unit, matches the Cin unit
   * - Xchpp, Xchpn, cap_mim_m3_1
     - w=7.6 l=7.6
     - one unit, servo injection
   * - Xgp, Xgn, nfet_01v8 in a p-well on vcmi
     - w=0.5 l=20, drain on the diffusion shared with the reset finger
     - gate bias elements, 2.4 to 2.9 Tohm at 0 and 27 C
   * - Xrst_gp, Xrst_gn, nfet_01v8 in the same p-well
     - w=0.5 l=20, gate on rsti
     - input CM reset to vcmi, about 0.3 Mohm
   * - Xgb_sink_0..3, nfet_01v8_lvt
     - w=0.42 l=20, four in series, gates on vcmi
     - about 0.5 nA from the vcmi diode
   * - Xgb_diode, Xgb_source, pfet_01v8
     - w=10 l=1 nf=10, and w=0.5 l=20
     - mirror down to a few pA
   * - Xgb_replica, nfet_01v8 in the vcmi p-well
     - w=75 l=0.5 nf=15
     - sets the elements' current density
   * - Xgb_follower, Xgb_follower_sink, nfet_01v8_lvt
     - w=1 l=1, and w=0.42 l=20 on vcmi
     - drives gate_bias from the replica's drain

Measured
--------

Scratch runs, not part of the sign-off. The capacitance at vgp is the AC current of a source
on vgp at 1 kHz with ph1 held on and every other port on a DC source, which includes Cin,
Cfb, Chp and the schematic's wiring of that time (``/tmp/dv_ctrl/mod_cap_<corner>.sp``, before the gate bias
elements replaced the pseudo-resistors). The input
resistance is the mean current of the inp source over one period with ideal 10 kHz phases
(25 ns dead time), inp and inn at vdd/2 +- 5 mV and vgp/vgn held at 0.4 V by ideal sources in
place of the OTA's virtual grounds (``/tmp/dv_ctrl/mod_rin_<corner>.sp``). The element
figure is the slope of the vgp current for vgp within 10 mV of vcmi, with the modulator fed by
the bias block, the phases and rsti on DC sources and gmin at 1e-15 (scratch deck
``mod_r.sp``, 2026-12-24). The gate common mode is the mean of vgp and vgn against vcmi in the
frozen EEG response deck with clk high (same date).

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt 1.8 V 27 C
     - ss 1.62 V 0 C
     - ff 1.98 V 70 C
   * - capacitance at vgp
     - 12.50 pF
     - 12.50 pF
     - 12.50 pF
   * - differential input resistance
     - 4.06 Mohm
     - 4.07 Mohm
     - 4.06 Mohm
   * - gate bias element, small signal
     - 2.9 Tohm
     - 2.6 Tohm
     - 0.58 Tohm
   * - gate common mode against vcmi
     - -0.14 mV
     - -0.15 mV
     - -0.03 mV

The element reads 2.4 Tohm at tt and 0 C, and 0.63 and 0.66 Tohm at tt and ss at 70 C, so
the channel tracks its bias and the 70 C figures are set by the zero-bias conductance of the
gate-side diffusion (about 1.3 pS). It stays far above the 80 Gohm below which the frozen
servo loop gains a second integrator. The input resistance agrees with 1/(2 f Cin) for Cin
plus its bottom plate (12.24 pF gives 4.08 Mohm). The kit's MIM model has no corner
dependence, so the capacitance is the same at every corner.

Design failures met
-------------------

The first cut had no reset on vgp and vgn, and the start-up bench found the output common
mode 172 mV off at 3 ms (``doc/failures/startup_input_cm.rst``). Reset switches to vcmi fixed
it.

The pseudo-resistors that came before the biased elements conducted about 18 aA, so the gate
level was set by leakage: vgp sat at 0.19 V at tt and 0.09 V at ss_cold
(``doc/failures/gate_bias_leakage.rst``). A first cut of the biased elements reset the gates by
lifting gate_bias. The reset state then held gate_bias at 1.17 V against 0.40 V released, and
the released operating point of the frozen benches could no longer be reached in one Newton
pass from the reset state (the node-set generator stopped at its typical seed). The reset
switch now sits beside the element on its drain diffusion.

The junction between the elements' p-well and its deep n-well is not in the schematic. Its
leakage flows between vdd and vcmi, which the bias block holds, and not into vg.
