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

The DC level of vgp and vgn is set by a pseudo-resistor to vcmi on each side: two
diode-connected pfet_01v8 in series, gates and wells on the middle node. All four junctions
of a pair then sit at zero bias. With the well on vdd the drain junctions would leak into vgp,
which is what pulled the gates to the rail in an earlier stand-in (see
``doc/failures/pseudo_resistor_well.rst``). The small-signal resistance is set by the
junctions and the subthreshold channel together and stays above 1 Tohm up to 70 C, so its
corner with 12.5 pF is at most about 0.01 Hz and it carries no DC current except leakage.

During reset an nfet switch (w=0.42 l=1) on each side ties vgp and vgn to vcmi. After the
supply ramp the pseudo-resistors would take seconds to bring the gates down from about 0.94 V,
and until then the OTA tail has no headroom and the output common mode is off (98 mV at 3 ms
in the start-up bench at tt). Both ends of each switch sit at vcmi in operation, so the open
switch carries no current across it, and its charge injection on release is common mode.

Bottom-plate capacitance is added as 2 % of each MIM on its c1 node. The vg nodes carry
250 fF of wiring each, about 150 fF for the top-plate strapping of a 10 x 10 unit array and
100 fF for a 300 um run to the OTA pair. The bottom-plate nodes of Cin get 10 fF, those of
Cfb 5 fF and vap/van 20 fF for their run to the auxiliary pair.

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
   * - Xprp_a/b, Xprn_a/b, pfet_01v8
     - w=0.42 l=1, ad=as=0.122, pd=ps=1.42
     - smallest junctions on vg; a short channel still conducts well when a large step
       drives the pair out of its zero-bias region
   * - Xrst_gp, Xrst_gn, nfet_01v8
     - w=0.42 l=1
     - input CM reset to vcmi, held by rsti
   * - Cbp_cinp, Cbp_cinn
     - 240 fF
     - 2 % bottom plate of 12 pF
   * - Cbp_cfb*, Cbp_chp*
     - 2.4 fF
     - 2 % bottom plate of one unit
   * - Cw_vgp, Cw_vgn
     - 250 fF
     - array strapping and the run to the OTA pair

Measured
--------

Scratch runs, not part of the sign-off. The capacitance at vgp is the AC current of a source
on vgp at 1 kHz with ph1 held on and every other port on a DC source, which includes Cin,
Cfb, Chp, the wiring and the pseudo-resistor (``/tmp/dv_ctrl/mod_cap_<corner>.sp``). The input
resistance is the mean current of the inp source over one period with ideal 10 kHz phases
(25 ns dead time), inp and inn at vdd/2 +- 5 mV and vgp/vgn held at 0.4 V by ideal sources in
place of the OTA's virtual grounds (``/tmp/dv_ctrl/mod_rin_<corner>.sp``). The pseudo-resistor
figure is the slope of the vgp current between 0.39 V and 0.41 V with vcmi at 0.4 V and
gmin at 1e-15 (``/tmp/dv_ctrl/mod_pr_<corner>_<temp>.sp``).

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
   * - pseudo-resistor, small signal
     - 1.2e14 ohm
     - above 1e13 ohm
     - 1.2e12 ohm

The pseudo-resistor measured 1.2e12 ohm at tt, 70 C and 1.1e14 ohm at ff, 27 C. At ss, 0 C
the current for 10 mV is below 1e-16 A and the simulator no longer resolves it, so only a
lower bound is given. The input resistance agrees with 1/(2 f Cin) for Cin plus its bottom
plate (12.24 pF gives 4.08 Mohm). The kit's MIM model has no corner dependence, so the
capacitance is the same at every corner.

Design failures met
-------------------

The first cut had no reset on vgp and vgn, and the start-up bench found the output common
mode 172 mV off at 3 ms (``doc/failures/startup_input_cm.rst``). The reset switches fixed
it. Note that the kit model has no well-to-substrate diode, so the leakage
of each middle node into the substrate is not simulated. In silicon that leakage flows
through the pseudo-resistors and shifts vgp and vgn by the same small amount on both sides.
