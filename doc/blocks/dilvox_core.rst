Drawn core
==========

The drawn core (``dilvox_core``) is the input modulator with its capacitor array, the OTA and
the first-stage CMFB, up to the OTA outputs xp and xn. ``layout/dilvox_core.py`` draws it with
klayout.db from device cells that Magic's own sky130 generator makes
(``layout/dilvox_core_devices.tcl``). Because Magic also extracts the layout for LVS, the
devices it extracts are the ones it drew. ``make layout`` writes
``build/layout/dilvox_core.gds``, and ``signoff/dilvox_core.toml`` signs it off.

.. image:: ../plots/layout_core.png

The plot is drawn by ``doc/plots/make_layout_plot.py`` from the GDS of ``make layout``
(2026-12-24).

Floorplan
---------

The cell has two columns with the wiring spines between them. On the left, from the top: the
feedback and servo choppers (CHfb, CHhp), the capacitor array, the input chopper (CHin), the
gate bias elements with their reset switches in the isolated p-well, the two rows of their
replica bias (the nfet sinks and the follower, then the two pfets), and the four degeneration
stacks of the CMFB pair on tail_p. On the right: the two rows of the input pair (the output
cascodes share them), the tail with the bias diodes and the auxiliary pair, the top sources,
the nfet bias stacks, the auxiliary pair's degeneration, the eight rows of folding sinks, the
CMFB pairs and tails, and the four stacks of the pair on tail_n. Each CMFB pair thus has its
sense and reference stacks together in one column. The CMFB degeneration devices
(nfet_05v0_nvt) sit in rows of their own, each with its thick-oxide marker from the generator.

The auxiliary pair's degeneration is the stack of 14 pfet_01v8_lvt (w=0.42 l=20) between
aux_sp and aux_sn, drawn as two rows of seven that meet at deg_mid. Every unit keeps its own
n-well and guard ring, and all fourteen wells are tied to deg_mid. The two-finger units of the
aux tails and the fixed top sources have their upper node on the shared middle diffusion, as
their ad and as in the schematic assume.

Every transistor keeps the generator's guard ring and has its gate contact on one side only.
Each row has two channels of metal3 tracks, one per net: the drains, sources and well taps
leave to one side on metal2 stubs, and the gates to the other. A net that leaves its channel
climbs a metal4 spine. Each column has its own field of spines on the side facing the other
column, so the two columns' tracks never meet, and a net used in both columns has a spine in
each field joined by a metal3 bridge above the rows. Every port is labelled on its metal4
spine.

Gate bias elements
------------------

The two elements, the two reset switches (all nfet_01v8 w=0.5 l=20) and the replica (15 fingers
of w=5 l=0.5) have their bulk on vcmi, so they share one isolated p-well. It is a deep n-well
with an n-well ring on its edge (0.4 um outside, 1.2 um inside), and the ring's n-tap runs all
the way round and is tied to vdd at its two upper corners. The p-well itself is tied to vcmi
only through the devices' own guard rings. Each element and its reset switch are the two
fingers of one generated cell. The generator contacts the two gates separately, so one takes
gate_bias and the other rsti. The gate node vgp or vgn is their shared middle diffusion, which
is the smallest junction we can put on it, and both outer diffusions are on vcmi. Every other
n-well must stay 4.5 um from the deep n-well, and the rows above and below keep that distance
through their channels. In the element row the replica's drain track (gb_drain) lies next to
the devices, so vcmi, not gb_drain, runs beside the gate tracks.

Matching structures
-------------------

The 204 units of cap_mim_m3_1 (w=7.6 l=7.6) sit in 12 columns of 17, inside a ring of 62
dummy units whose plates are both tied to vss. Each column belongs to one side, in the order
p n n p p n n p p n n p. That order is a palindrome, so each side's 102 units have their
centroid on the centre of the array. Each column has two metal4 straps, one on the top plates
(vgp or vgn) and one on the bottom plates (cinp or cinn), and both leave at the bottom on
metal5 over the dummy ring. The four single units (Cfb and Chp of each side) are on the
highest active row at the centre, in columns 5 to 8 (cfbp, cfbn, van, vap), and leave at the
top. No wire of the feedback side therefore runs beside a gate wire. The gate tracks have only
their own side's bottom plate beside them, and the gate spines and bridges lie between the
vss and vdd spines.

The input pair is 16 fingers of pfet_01v8 w=50 l=1 in two rows, with a dummy finger at each
end of each row. The upper row reads p n n p p n n p and the lower row n p p n n p p n, so
both sides have one centroid in x and in y. The dummies have every terminal on the tail and
are dropped by LVS.

Ports
-----

============  =========  =====================================================
Port          Direction  Connects to
============  =========  =====================================================
inp, inn      in         CHin, from the electrodes
xp, xn        out        OTA outputs, to CHout
fbp, fbn      in         CHfb, from the integrator outputs
vsp, vsn      in         CHhp, from the servo outputs
cmc_out       out        first-stage CMFB drive
cmc_in        in         OTA top-source control (cmc_out at the level above)
vcmi          in         gate bias level of vgp and vgn, isolated p-well
vocm          in         CMFB reference
in_ota1       in         OTA pfet bias diode (tail, aux tails, fixed sources)
in_ota2       in         OTA pfet cascode bias diode
ip_ota1       in         OTA nfet bias diode (folding sinks)
ip_ota2       in         OTA nfet cascode bias diode
ip_cmfb1      in         CMFB tail bias diode
ph1, ph1b     in         chopper phase 1 and its complement
ph2, ph2b     in         chopper phase 2 and its complement
rsti          in         gate reset (lifts the elements' gate bias)
vdd, vss      supply
============  =========  =====================================================

Sign-off
--------

The figures below come from ``signoff run signoff/dilvox_core.toml`` on 2026-12-24, at tt,
ss_cold and ff_hot, with the cells' wire-load and bottom-plate capacitors removed (the
extraction now supplies them). LVS matches 148 devices and 24 ports.

=====================================  ===========================================
Check                                  Result
=====================================  ===========================================
DRC, KLayout deck and Magic            no violation
LVS, Magic and netgen                  circuits match uniquely
Area                                   163,400 um2 (483 x 338 um)
Extracted wiring capacitance           7,537 fF in all
Layout fault (single units' via4)      caught by LVS
=====================================  ===========================================

The row on the core alone is its input-referred noise density at 10 kHz
(``benches/core_noise.sp``). The bench freezes the choppers in each phase through kit
buffers, biases the core from the schematic bias block, holds the feedback and servo ports at
vocm and vcmi, loads xp and xn with CHout, and includes the 10 kohm electrode resistors. It
sets no node, because the gate bias elements hold vgp and vgn at vcmi and Newton finds that
state from zero. There vgp and vgn sit 0.6 to 3.4 mV under vcmi. The output common mode sits
50 to 100 mV above vocm, in the schematic as in the extraction, because the OTA's output
branches take only about 160 nA from the controlled top sources at tt, not the 200 nA at
which the CMFB pair is balanced. The bench stops if that distance exceeds 0.1 V. Its
limit of 78 nV/rtHz is what the specification's 0.8 uVrms leaves the chopped core once the
plan's unchopped terms (servo 0.13 uVrms, second stage and its bias 0.1 uVrms) are taken out,
over the 99.5 Hz band. The plan's own allocation for this part (source resistors 19.5, CHin
13 and the OTA with its noise gain 50 nV/rtHz) adds up to 55 nV/rtHz. The core meets that at
tt and ss_cold, and misses it by 1.3 nV/rtHz at ff_hot.

========  ======================================
Corner    Noise at 10 kHz (nV/rtHz, worse phase)
========  ======================================
tt        52.2
ss_cold   50.8
ff_hot    56.3
========  ======================================

Extracted loads
---------------

Each gate node carries about 925 fF of wiring (928 fF on vgp, 919 fF on vgn), of which 666 fF
(vgp) and 673 fF (vgn) couple to its own Cin bottom plates, about 6.7 fF per unit, and 22.5 fF
to the other side's. Each single unit (Cfb, Chp) couples to its own gate by 6 to 7 fF and to
the other gate by less than 1 fF. With the kit's typical MIM values (121 fF a unit) the ratio
of Cin to Cfb with these couplings is 100.2 on both sides, about 0.02 dB above 40 dB. An
earlier floorplan ran the cfbp track beside the vgn track and put 14 fF between them, which
would have raised the gain by about 0.9 dB. The gates couple to each other by 66 fF and to the
supplies by 86 fF (vgp) and 82 fF (vgn).

The stack midpoint deg_mid carries 221 fF, almost all of it the fourteen n-wells to the
substrate. Because deg_mid sits at the middle of a symmetric stack, that load only sees the
common mode of aux_sp and aux_sn. The isolated p-well puts 117 fF between vcmi and vdd.

In the amplifier
----------------

With the core listed in ``signoff/dilvox.toml`` by its layout (and the OTA no longer listed
as a cell of its own), every amplifier bench simulates the extracted core. The benches name
no net inside the core other than vgp and vgn, which keep their names in the extracted
netlist, so their node sets and initial conditions apply unchanged. On 2026-12-24
``signoff sim signoff/dilvox.toml ac_eeg --corner tt --samples 0`` and the same command for
``chopped`` gave the figures below, next to the same benches run on the schematic.

==================================  ===================  ==============
Figure (tt)                         Extracted core       Schematic
==================================  ===================  ==============
ac_eeg gain at 10 Hz                40.02 to 40.04 dB    40.01 dB
ac_eeg high-pass corner             0.502 Hz             0.500 Hz
ac_eeg low-pass corner              138.9 Hz             142.3 Hz
ac_eeg gate common mode             0.0008 mV            0.0015 mV
chopped gain at 40 Hz               39.64 dB             39.64 dB
chopped gate common mode            2.94 mV              3.09 mV
==================================  ===================  ==============

The low-pass corner is 2.4 % lower on the extraction, and the gain is within 0.03 dB. The
chopped run takes 20 minutes on the extraction, against 13 on the schematic.

What was not run
----------------

The amplifier benches on the extracted core have run at tt only, and only ac_eeg and chopped.
Antenna rules are not run.
