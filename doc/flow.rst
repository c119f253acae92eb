Control logic flow
==================

dilvox_ctrl goes from its SystemVerilog to a routed block on sky130hd through the stock
OpenROAD flow, with slow and fast corners both repaired. The flow's routed netlist and its
extracted wire capacitance are then written as a SPICE subcircuit of kit cells, which is the
netlist the transistor benches simulate.

Running it
----------

``python3 -m dilvox.flow --out build/logic`` runs the flow into ``build/logic/flow`` and leaves
``build/logic/dilvox_ctrl.v`` (the routed gate-level netlist) and ``build/logic/dilvox_ctrl.sp``
(its SPICE subcircuit). Without ``--out`` it is the sign-off's ``flow`` bench, which runs in the
bench's folder and prints the three figures. Both call ``flow/run.sh``, which runs the flow,
times the result and prints::

   route_violations = 0
   setup_slack_ns = 8.5308
   hold_slack_ns = 0.1346

Each slack is the worse of two OpenROAD sessions on ``6_final.odb`` with the extracted SPEF,
one with the slow Liberty and one with the fast, and the 5 % derate of the SDC. A figure that
can't be read (a failed step, a missing corner, an empty path group) makes the script exit
non-zero instead of printing it. The routing violations are the detailed router's count.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the SystemVerilog frontend built into Yosys
   * - ``CORNERS``
     - slow (``ss_n40C_1v60``), fast (``ff_n40C_1v95``)
     - the slowest and fastest kit views at the amplifier's supply range, so repair sees both
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns
     - a little room over the timer's own figures
   * - ``set_timing_derate``
     - 0.95 early, 1.05 late
     - in the SDC, so every step and the final timing use it
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 25 %, 0.60
     - 56 cells and 15 pins on a 42 um square
   * - ``OR_SEED``
     - 17
     - a fixed seed for the detailed router, so reruns give the same layout
   * - ``DONT_BUFFER_PORTS``, ``POST_FLOORPLAN_TCL``
     - 1, ``flow/ports.tcl``
     - ports buffered once, with ``buf_4`` on every output and ``buf_2`` on ``rst`` and ``range``
   * - ``GPL_TIMING_DRIVEN``
     - 0
     - timing-driven placement strips every buffer first, and at 100 us it has nothing to gain
   * - ``PRE_FLOORPLAN_TCL``
     - ``flow/dont_touch.tcl``
     - dont_touch on the four ``nor2_1`` and twelve ``clkdlybuf4s50_1`` of the phase generators
   * - ``PRE_CTS_TCL``, ``POST_CTS_TCL``, ``SKIP_CTS_REPAIR_TIMING``
     - ``flow/pre_cts.tcl``, ``flow/post_cts.tcl``, 1
     - the NOR gates are released for the clock tree alone (see below), and timing repair runs
       after they are fixed again
   * - ``CTS_ARGS``
     - ``-no_insertion_delay -dont_use_dummy_load`` added to the defaults
     - the tree builder crashed while balancing latency; a dummy load has a floating output

The dead time between chopper phases comes from the delay chains, so the phase generators must
leave the flow exactly as the RTL places them. Three steps would otherwise change them:

* The resizer refuses to buffer a port that a dont_touch cell drives, which would leave each
  NOR gate driving its 0.1 pF phase line alone. ``flow/ports.tcl`` releases the gates for the
  port buffering only, so the delay chains stay on the gate side of the new buffers.
* The clock reaches the phase outputs through the NOR gates, so the tree builder takes the
  phase nets and chains for clock nets and rebuffers them. ``flow/pre_cts.tcl`` cuts the gates'
  clock arcs for the tree alone and releases them so that their clock pins can move onto its
  buffers. ``flow/post_cts.tcl`` restores the arcs and the dont_touch before timing repair.
* ``dilvox/flow.py`` then checks in the routed netlist that every chain runs whole from its
  NOR gate to the other gate, through the right number of ``clkdlybuf4s50_1`` cells.

Constraints
-----------

``flow/constraint.sdc`` sets a 100 us clock on clk, driven by a ``clkbuf_2`` as at the bench,
with 0.2 ns of setup and 0.05 ns of hold uncertainty. ``rst`` and ``range`` get 1 ns input
transitions. The phase outputs carry 0.1 pF and the other outputs 0.05 pF.

Each phase pair is a loop through both NOR gates and their chains. The loop is cut at the
B input of ``u_nor1``, so the clock keeps its timed paths through both gates and the second
chain to the phase outputs. The outputs drive switches that sample nothing, so they get an
output delay of 1000 ns against clk (0 ns for hold). ``rst`` is asynchronous and the
synchroniser times its release, so it keeps a 10 ns bound and no hold check. ``range`` is a
static select passed to ``rng`` and ``rngb`` under a 10 ns bound.

The setup figure is set by those 10 ns bounds (the ``range`` to ``rng`` path at the slow
corner) and the hold figure by the divider's lowest bit at the fast corner.

Result
------

Run with ``python3 -m dilvox.flow --out build/logic`` on 2026-12-24 (RTL of commit 74f3b1b),
and as the ``flow`` bench with ``signoff sim signoff/dilvox.toml flow --corner tt --samples 0``
the same day, with the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - route_violations
     - 0
   * - setup_slack_ns (slow corner)
     - 8.53
   * - hold_slack_ns (fast corner)
     - 0.135
   * - cells (without taps and fill)
     - 56
   * - cell area (without taps and fill)
     - 549 um2
   * - die
     - 42.4 um x 42.4 um

The 56 cells are the 39 of synthesis (sixteen of them the phase generators' kit cells), twelve
output buffers, two input buffers and the three buffers of the clock tree.

.. figure:: plots/ctrl_layout.png

   Routed dilvox_ctrl, from the flow's final routing picture.

SPICE netlist
-------------

``dilvox/verilog_to_spice.py`` writes the routed netlist as ``.subckt dilvox_ctrl clk rst range
ph1 ph1b ph2 ph2b rsti rstib rng rngb sph1 sph1b sph2 sph2b vdd vss``. The pins of each kit
cell follow its subcircuit in the kit's ``sky130_fd_sc_hd.spice``, with VPWR and VPB on vdd
and VGND and VNB on vss. Each net gets its extracted capacitance from the flow's SPEF as a
capacitor to vss. Instance and net names keep the Verilog's, with every character that SPICE
can't take mapped to an underscore and a closing bracket dropped
(``u_main_phases.chain1[1]`` becomes ``u_main_phases_chain1_1``). Cells without devices, such
as taps and fill, are left out. An unknown cell, an unconnected pin, a name clash after the
mapping, a net without an extracted capacitance or a line it can't parse stops it with an
error. The one exception is the unused output of a ``conb_1`` tie cell, which gets a node of
its own. ``tests/test_verilog_to_spice.py`` checks it on ``tests/cases/ctrl_small.v``.

The generated netlist was run alone at tt (27 C, 1.8 V) for 3.8 ms, with clk at 10 kHz and
1 ns edges through a ``clkbuf_2``, rst released at 250 us, range high and 60 fF on every phase
and reset output. The hand-written cell netlist ran under the same deck. The clock was a PWL
of the same waveform with a corner every 50 ps through the first 4 ns of each edge. With a
plain pulse the solver crossed the edge in 0.2 ns steps, the divider's flops toggled on some
rising edges too, and the servo phases swapped after 8, 9 or 12 periods instead of 16 (the
routed netlist in both of two runs, the hand-written one in one of them).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Routed netlist
     - Hand-written netlist
   * - main dead time at 50 %, clk rising and falling
     - 1.49 ns, 1.47 ns
     - 1.85 ns, 1.85 ns
   * - main dead time, falling phase below 10 % to rising phase above 10 %
     - 1.33 ns, 1.31 ns
     - 1.68 ns, 1.68 ns
   * - main dead time, complements, rising above 90 % to falling below 90 %
     - 1.21 ns, 1.20 ns
     - 1.53 ns, 1.53 ns
   * - complement against its phase when a switch opens
     - 0.05 ns after it
     - 0.07 ns ahead of it
   * - servo dead time at 50 %, both swaps
     - 0.84 ns, 0.83 ns
     - 1.46 ns, 1.46 ns
   * - rsti release
     - 0.58 ns after the clk rise at 410 us
     - 0.59 ns after the same rise
   * - servo swaps
     - 1960 us and 3560 us, 16 periods apart
     - 1960 us and 3560 us

The phases never overlap at either edge, and the dead times were the same at 1.01 ms and
2.01 ms. The routed netlist's dead time is about 0.35 ns shorter than the hand-written one's,
because its chains start at the NOR outputs, ahead of the output buffers, where the hand-written
chains start at the driven phase nets. Its complements are an inverter and a buffer behind the
NOR gate, so they follow the true phase instead of leading it.
