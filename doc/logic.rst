Control logic RTL
=================

dilvox_ctrl takes the 10 kHz chopper clock, the reset pin and the range pin, and drives every
switch gate of the amplifier. It is synthesisable SystemVerilog in ``rtl/``, and the stock
OpenROAD flow turns it into the netlist of kit cells that the transistor benches simulate. The
transistor-level timing of that netlist is described under the control logic block.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - dilvox_ctrl
     - top level, range buffers and complements
   * - dilvox_reset_sync
     - two flops set at once by rst, cleared one after the other by rising clk edges
   * - dilvox_phases
     - a cross-coupled pair of ``nor2_1`` cells, each fed back through a chain of
       ``clkdlybuf4s50_1`` delay cells from the other phase (four cells for the main
       choppers, two for the servo's)
   * - dilvox_divider
     - a 5-bit counter on the falling clk edge, held at zero while rsti is high; its top bit
       is the servo chopper clock

The NOR gates and delay cells are kit cells placed by name, so synthesis keeps the chains.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - chopper clock, 10 kHz
   * - rst
     - in
     - amplifier reset, asynchronous, active high
   * - range
     - in
     - static range select, 0 for EEG and 1 for ECG
   * - ph1, ph1b
     - out
     - main chopper phase 1 (high while clk is high) and its complement
   * - ph2, ph2b
     - out
     - main chopper phase 2 (high while clk is low) and its complement
   * - rsti, rstib
     - out
     - internal reset of the integrator and the servo, and its complement
   * - rng, rngb
     - out
     - buffered range and its complement
   * - sph1, sph1b, sph2, sph2b
     - out
     - servo chopper phases and complements, at clk / 32

Reset sequence
--------------

rst sets both synchroniser flops at once, so rsti rises with rst whatever the clock does. The
divider is cleared by rsti, which parks the servo clock low (sph1 low, sph2 high). When rst
falls, the first rising clk edge clears the first flop and the second rising edge clears the
second, so rsti falls exactly on the second rising clk edge after rst. With rst falling 1 us
after a rising edge at 0 us, for example, rsti falls at 200 us. The divider then counts on
falling edges, so its first swap comes on the 16th falling edge after release (1550 us after
it) and every 1.6 ms after that. Releasing on a rising edge keeps the first count half a clock
period away from the release.

Phase timing
------------

ph1 follows clk high and ph2 follows clk low. Each NOR can raise its phase only once the other
phase has fallen and its delay chain has followed, so the phases never overlap and the gap
between them is the delay of the chain and the NOR. The complements are plain inverters of the
phases. The servo phases are built the same way from the divider's top bit, with two delay cells.

Note that the kit's functional Verilog models give combinational cells no delay (the
``UNIT_DELAY`` macro delays only the flops). In RTL simulation the chains are therefore
transparent, the dead time is 0 ns, and only the non-overlap can be checked there. The
dead time in nanoseconds comes from the transistor runs and from the flow's timing.

Testbenches
-----------

``verif/tb_dilvox.sv`` is a self-checking Verilator testbench around dilvox_ctrl and the
real-number model of the amplifier (``dilvox_model``, stepped every 1 us). It counts every failed
check and prints ``failures = N``. A check that never ran is counted as failed.

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - overlap
     - ph1 and ph2 never high together, nor sph1 and sph2, at every change
   * - complements
     - ph1b, ph2b, sph1b, sph2b, rstib and rngb are the complements of their signals at every
       1 us sample (250 ns off the clock edges), and ph1 equals clk there
   * - dead time
     - each rising phase comes at least the chain's delay after the other phase fell, with the
       cell delay measured on a lone ``clkdlybuf4s50_1`` of the same models
   * - release
     - rst released at 1, 25, 49, 51, 75 and 99 us after a rising edge, rsti still high after
       the first rising edge and low within 10 ns of the second
   * - divider
     - after release, servo phase swaps exactly 1550 us + k x 1600 us later, and no others
   * - reset assertion
     - rsti high and the servo phases parked within 10 ns of rst rising
   * - range
     - rng and rngb follow range both ways
   * - model
     - model output exactly 0 while rsti is high, with a 1 mV 10 Hz tone at the input, and a
       gain of 90 to 110 at 10 Hz in the EEG range, read by correlation over four tone periods
       starting 0.25 s after release

``verif/tb_reset.sv`` is the Icarus reset test. It starts every flop at X, runs the clock for
two periods, raises rst and counts the outputs that are X or Z at eight samples: three in
reset, one between rst falling and release, two just after release and two after the first and
second servo swaps. It runs on the RTL and on the routed netlist (``build/logic/dilvox_ctrl.v``)
with the kit's functional models, and prints the sum as ``reset_unknowns = N``. A missing
netlist, or one older than the RTL, counts all twelve outputs unknown at every sample.

Both run from the ``logic`` bench of the sign-off (``python3 -m dilvox.logic``), which builds
them in the bench's folder and exits non-zero when a build or a simulation fails.

Results
-------

Run with ``signoff sim signoff/dilvox.toml logic --corner tt`` on 2026-12-24, with the default
parameters of the model and the routed netlist that ``python3 -m dilvox.flow --out build/logic``
had written.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0
   * - reset_unknowns (RTL and routed netlist)
     - 0
   * - gain at 10 Hz after release
     - 99.93
   * - dead time in the functional models
     - 0 ns (zero-delay cells)

The planted fault ``tests/faults/reset_sync_first_stage.patch`` takes rsti from the first
synchroniser flop. rsti then falls one rising edge early and the bench reports 16 failures.
