Control logic
=============

The control block makes the chopper phases, the internal reset and the range select from kit
standard cells. The clock enters through two minimum inverters (clkn, clkp), which keep the
crowbar current of the slow bench edge small. A cross-coupled NOR pair turns them into two
non-overlapping phases: ph1 follows clk high and ph2 follows clk low, and each NOR waits for
the other phase, delayed by a chain of four ``clkdlybuf4s50_1`` cells, to fall before it
rises. Each chain is fed from the driven phase net, so the dead time includes the drivers.

Each phase is driven by an inv_4 through an inv_1, and its complement by an inv_4 straight
from the NOR. The complement therefore leads by a few tens of ps, and every transmission gate
turns off on its nfet last.

The reset synchroniser is two ``dfstp_1`` flops on clkp with D tied low through a ``conb_1``.
rst sets both flops at once through set_n, so rsti rises within a ns of rst. After rst falls,
the first rising clk edge clears sync1 and the second clears sync2, so rsti falls at the
second rising clk edge. rsti and rstib are buffered copies of sync2, and rng and rngb are
buffered copies of the static range pin.

Dead time
---------

The dead time is about 2 ns at tt. The first version used 56 to 64 cells per chain for 20 to
50 ns, which made every chopped transient crawl (see ``doc/failures/dead_time_chain.rst``).
Note that 2 ns is resolved only when the simulator steps finely near the clock edges. With a
20 ns maximum step, the falling-edge dead time at tt came out as 0.1 ns in a scratch run, so
figures that depend on the non-overlap need a maximum step of about 1 ns near the edges.

Frozen clock
------------

With clk held, every flop of the divider also keeps whatever the .op leaves it, so the frozen
benches name the divider's state with .nodeset too, for both states of div5 (picked by the
bench parameter ``servo_phase``). The stability bench runs with div5 set each way and
fails when div5 is not in the state it sets or a servo phase is more than 50 mV from a rail.

With clk held and rst low, both flops are bistable. A .nodeset on sync1 and sync2 does not
select their state, because Q is the output of an inverter outside each flop's storage loop.
In the scratch runs below, nodesets on sync1, sync2, ph1 and ph2 gave a first Newton pass that
converged at every corner, yet the flops came up released in only two of the six held cases.
A synchroniser built from NAND latches, whose outputs are the storage loops, came up released
in all six with the same kind of nodeset. It is described under design failures.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Reason
   * - Xclk_in, Xclk_buf
     - inv_1
     - small input for the 100 ns clock edge
   * - Xnor1, Xnor2
     - nor2_1
     - non-overlap latch
   * - Xph*_pre / Xph*_drv / Xph*b_drv
     - inv_1 / inv_4 / inv_4
     - about 100 fF per phase net, complement within 0.3 ns of its phase
   * - Xdly1_*, Xdly2_*
     - clkdlybuf4s50_1, four per chain
     - dead time; this cell has no static leakage anomaly at ss
   * - Xsync1, Xsync2
     - dfstp_1
     - two-flop synchroniser with asynchronous set
   * - Xtie
     - conb_1
     - D of the first flop
   * - Xrsti_drv, Xrstib_drv, Xrng_drv, Xrngb_drv
     - buf_2, inv_2
     - reset and range switch gates in the integrator and the servo
   * - Xdiv1 to Xdiv5
     - dfrbp_1
     - servo chopper divider, reset by rstib
   * - Xsnor1, Xsnor2
     - nor2_1
     - non-overlap latch of the servo chopper phases
   * - Xsph*_pre / Xsph*_drv / Xsph*b_drv
     - inv_1
     - servo chopper phases and complements (minimum switches, about 20 fF each)
   * - Xsdly1_*, Xsdly2_*
     - clkdlybuf4s50_1, two per chain
     - servo chopper dead time

Measured
--------

Scratch runs, not part of the sign-off. Timing comes from ``/tmp/dv_ctrl/ctrl_fine_<corner>.sp``
(10 kHz clock with 100 ns edges, 100 fF on each phase net, 50 fF on rsti and rstib, rst with
1 ns edges, maximum step 1 ns, trtol=1). Dead times are between 50 % crossings. The switch
dead time is from the last of a phase and its complement turning off to the first of the other
pair turning on. The DC figures come from ``/tmp/dv_ctrl/run_dc.sh``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt 1.8 V 27 C
     - ss 1.62 V 0 C
     - ff 1.98 V 70 C
   * - dead time ph2 fall to ph1 rise
     - 1.95 ns
     - 3.12 ns
     - 1.55 ns
   * - dead time ph1 fall to ph2 rise
     - 1.94 ns
     - 3.12 ns
     - 1.48 ns
   * - switch dead time (phases and complements)
     - 1.8 ns
     - 2.8 ns
     - 1.3 ns
   * - complement against its phase
     - 0 to 0.2 ns
     - 0 to 0.3 ns
     - 0 to 0.2 ns
   * - rst rising to rsti rising
     - 0.7 ns
     - 1.2 ns
     - 0.5 ns
   * - rising clk edges from rst falling to rsti falling
     - 2
     - 2
     - 1
   * - mean vdd current at 10 kHz
     - 13.9 nA
     - 10.7 nA
     - 29.9 nA
   * - static vdd current, clk held
     - 0.23 nA
     - 0.17 nA
     - 1.3 nA

At ff both flops cleared on the same clock edge, 0.9 ns apart, so rsti fell one clock edge
early. It still falls on a rising clk edge.

The servo chopper divider was checked in a scratch run of this cell alone at tt (a PWL clock
with a corner every 1 ns through the middle of each 100 ns edge, 50 fF on each servo phase,
maximum step 2 us, 3.6 ms). rsti fell at 250 us, div1 first toggled on the falling edge at
300 us, and the servo phases swapped at 1800.06 and 3400.06 us, 1.6 ms apart. Measured from the
50 % crossing of ph1 at those edges, the outgoing servo phase and its complement crossed at
1.4 to 1.6 ns and the incoming ones at 2.6 to 3.0 ns, so the servo switches have about 1 ns
of break-before-make. The same run with a plain 100 ns pulse clock and a 2 us or 50 ns
maximum step counted wrongly: div1 toggled on both clock edges, and the synchroniser
released on a falling edge.

Design failures met
-------------------

- ``dlygate4sd3_1`` draws 70 nA of static current at ss, 0 C, because the kit model of its
  pfet_01v8_hvt (w=0.42, l=0.5) leaks that much when off. A hundred of them drew 7 uA. The
  chains use ``clkdlybuf4s50_1``, which leaks a few pA.
- Chains of 56 to 64 cells for 20 to 50 ns of dead time slowed every chopped transient. They
  were cut to four cells, about 2 ns.
- In a 10 kHz transient with a 100 ns maximum step and the default trtol, a ``dfstp_1`` flipped
  inside one time step while its clock was still, and the synchroniser released on a falling
  clk edge. With trtol=1 the same run released correctly. The flop has no fault here, the
  step is too coarse for a bistable circuit.
- A .nodeset on sync1 and sync2 does not hold the flops released with clk held (see above).
  A synchroniser of four NAND latches (nand2_1 and nand3_1, set through the nand3 input, the
  masters enabled by ph2 and the slaves by ph1) fixed it in the DC runs at every corner. In the
  amplifier's frozen EEG bench it landed released at tt and ff_hot once the bench starting
  point was regenerated, but not at ss_cold, and that starting point needs its transient run
  with a 5 ns maximum step, since with 100 ns steps the latches also flipped inside one step.
  The netlist is kept as ``/tmp/dv_ctrl/ctrl_latch4.sp`` and is not in this cell.
- A DC operating point at ss, 0 C with clk low and rst high did not converge with the 64-cell
  chains (gmin and source stepping both failed). Nodesets on ph1 and ph2 made the first pass
  converge.
