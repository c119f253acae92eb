Dilvox datasheet
================

Dilvox is one channel of a chopper-stabilised, capacitively coupled biopotential amplifier for
SKY130 at 1.62 to 1.98 V and 0 to 70 C. Its gain is Cin/Cfb = 100 (40 dB), set by 100 unit MIM
capacitors against one. The EEG range (range = 0) passes 0.5 to 100 Hz and the ECG range
(range = 1) 0.05 to 150 Hz. The core (modulator, capacitor array, OTA and first-stage CMFB)
is drawn, and every sign-off bench simulates it from its extracted layout, with the other
analog blocks as schematics and the control logic as its hand-written cell netlist. Each
figure says where it comes from: the extracted core (with the other blocks as schematics),
the extracted core alone, the model, or the logic and its flow.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - analog in
     - electrode inputs, capacitively coupled; the benches drive each through 10 kohm, and
       the rows are met with the electrodes' common mode static at vdd/2. A large 50 Hz common
       mode reaches the OTA gates through Cin and lowers the gain: 0.5 V at tt and 0.3 V at
       ss_cold lowered the 40 Hz gain by more than the gain row allows (see "What is not
       verified")
   * - outp, outn
     - analog out
     - differential output, common mode at vdd/2, for 2 pF of converter sampling capacitance
       on each side
   * - clk
     - digital in
     - 10 kHz chopper clock, 50 % duty, driven by a kit buffer (the benches use
       sky130_fd_sc_hd__clkbuf_2)
   * - rst
     - digital in
     - reset, active high; the amplifier leaves reset on the second rising clk edge after rst
       falls
   * - range
     - digital in
     - 0 selects EEG, 1 selects ECG; static
   * - ibias
     - analog in
     - 250 nA sunk by the IP from a source tied to vdd

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Corners run in sign-off
   * - Supply
     - 1.62 to 1.98 V
     - 1.8 V (tt), 1.62 V (ss_cold), 1.98 V (ff_hot); the high-pass rows add 1.62 and
       1.98 V at every corner (ECG open, ``signoff/pending``)
   * - Temperature
     - 0 to 70 C
     - 27 C (tt), 0 C (ss_cold), 70 C (ff_hot); the offset rows add 70 C at ss, and the
       high-pass rows 0 and 70 C at every corner (ECG open)
   * - Process and passives
     - SKY130 corners
     - tt; ss with high resistors and capacitors; ff with low ones
   * - Mismatch
     - ten fixed-seed samples
     - offset rows at ss, 1.62 V, 0 and 70 C, in both ranges; high-pass corners at ff_hot
   * - Electrode offset
     - up to 3 mV DC
     - servo_hold at every corner (see below)

The crossings of these ranges (slow transistors against low passives, fast ones at 1.62 V and
70 C) were run once outside CI with the short benches (doc/crossings.rst).

Figures
-------

.. include:: figures.rst

The table above is from a whole ``.ci/run`` on a clean clone of the commit that it names,
which also ran the model, the synthesised logic and its flow. One row is open
(``signoff/pending``): the ECG high-pass corner at the ends of the supply and temperature ranges
(33.4 mHz at ss, 70 C, 1.62 V; doc/highpass_spread.rst). Every offset run starts the servo's
virtual grounds at their DC level and ends within 3.7 uV of the null that its own servo rate
gives; in that run the ECG offset row is met over its ten samples (at most 14.41 uV, sample
10 at ss, 1.62 V, 70 C) but not shown met over twenty: a run on 7f2467a, with the former search, read
sample 20 at 0 C at 19.16 uV, 8.9 uV from its own null (doc/failures/servo_null.rst,
``signoff/pending``).

Operation
---------

The electrode signal is chopped at 10 kHz by CHin ahead of the input capacitors, so the
folded-cascode OTA sees it at the chopper frequency. Its output current is demodulated by CHout
into the Miller integrator, whose capacitors (about 200 pF per side in EEG, 133 pF in ECG) set
the low-pass corner at beta gm1/(2 pi Cm). The output is chopped again onto Cfb, which closes
the gain loop while the clock runs. The OTA's offset and flicker noise stay at 10 kHz and are
integrated away, which leaves a triangle on the output. Its peak-to-peak over the ten mismatch
samples of the offset row at ss_cold was 0.99 to 4.6 mV at 0 C and 0.69 to 4.3 mV at 70 C
(``signoff sim signoff/dilvox.toml offset --samples 10``, schematic, commit 73da1e9,
2026-12-24), against the project's own limit of 10 mV.

With a signal present the output also steps at every chopper edge, by about 7 % of its own
level towards zero. At each edge CHfb connects each output to the Cfb plate that held the
other output, and Cfb (120 fF) shares its charge with the output's load. The integrator then
restores the output with a time constant of about 0.7 us: it is back within 0.5 mV after
2 us and on the offset's triangle after 5 us. At tt with 94 mV of output amplitude, two edges
near the tone's peak stepped by 6.2 and 7.6 mV, and the offset's triangle stayed about 0.4 mV
peak-to-peak near the peak and near the zero crossing (extracted core, commit dcdab31,
2026-12-24; a copy of the chopped bench's deck that also wrote its waveforms). The chopped
bench prints the residual once the 40 Hz tone is fitted out, peak-to-peak near the tone's
peaks (``residual_peak_pct``, 19.8 % of the amplitude, which spans the steps at both peaks)
and near its zero crossings (``residual_zero_pct``, 1.9 %).

A Gm-C servo integrates the differential output. Its Gm is a 77 pA pfet pair, chopped at clk/32
so that its offset averages out on the integrating capacitors, whose current is divided by 10
(EEG) or 100 (ECG) into an active integrator with 50 pF per side. Its divider and integrator
are drawn to keep junction leakage off the 1/100 branch, which at 70 C would otherwise turn the
integrator amplifier's offset into a servo null beyond the offset limit in ECG. The servo
output drives Chp through CHhp and the gates of a small degenerated auxiliary pair in the OTA,
so the high-pass loop works with the clock running or held.

Reset (rst high) shorts the integrator's inputs and outputs differentially and clears the
servo, whose virtual grounds are tied to their common-mode reference. The control block
releases the reset on the second clk edge after rst falls.

Blocks
------

.. list-table:: The blocks; no committed bench measures their currents one by one
   :header-rows: 1

   * - Block
     - Contents
   * - modulator
     - CHin, the 100-unit input capacitors, Cfb, Chp with their choppers, and the gate bias
       elements (nfets in an isolated p-well at vcmi, biased from a replica)
   * - ota
     - pfet pair w=400 l=1 per side at 1 uA, folded cascode, auxiliary pair at gm1/300
       degenerated by a triode lvt pfet stack
   * - cmfb (two)
     - differential-difference pairs with lvt nfets, degenerated by native-device triode stacks
   * - integrator
     - nfet pair with pfet loads driven by cmfb 2, switched Miller capacitors, reset switches
   * - servo
     - Gm, current divider, active integrator with its own CMFB and Gm output common-mode loop
   * - bias
     - 250 nA reference, 100 nA per block, vdd/2 and input common-mode references
   * - dilvox_ctrl
     - non-overlapping phases with kit delay cells, two-flop reset synchroniser, range
       buffers, the servo chopper's divide-by-32; SystemVerilog built by the stock OpenROAD
       flow (doc/logic.rst, doc/flow.rst); the benches still simulate the hand-written cell
       netlist of the same logic, an open item

The whole amplifier draws 5.46 uA at tt, bias and clock driver included (from CI's
``signoff run signoff/dilvox.toml`` on commit 9667476 on 2026-12-24, extracted core).

Model
-----

The behavioural model (doc/model.rst) is real-number SystemVerilog run in Verilator. Its
parameters come from transistor runs at the same corner, made by the model bench itself, and
its 40 Hz gain is held within 0.2 dB of a chopped transistor run over one 40 Hz period (the
model_gain row). It carries what the transistor benches are too slow for.

.. figure:: plots/model_spectrum.png

   Input-referred spectrum of a ten-second model run in the ECG range at tt with 0.5 V of 50 Hz
   common mode, drawn by ``doc/plots/model_plots.py`` from the data of the model bench's tt run
   of 2026-12-24 (commit 7ae42ed with the model files, before dilvox_ctrl was synthesised). At
   the model's CMRR of about 143 dB the 50 Hz line stays under the noise. The spectrum shows the
   model, which leaves out every nonlinearity (doc/model.rst), and so the gain loss that 0.5 V
   of common mode causes on transistors (see "What is not verified").

.. figure:: plots/model_step_ecg.png

   Recovery from an input step in the ECG range at tt, on the model, from the same run.

Layout
------

.. figure:: plots/layout_core.png

   The drawn core (modulator with its common-centroid array of 204 unit capacitors, OTA and
   first-stage CMFB), drawn by ``doc/plots/make_layout_plot.py`` from the GDS of
   ``make layout``. In CI's ``signoff run signoff/dilvox_core.toml`` on commit 9667476
   (2026-12-24) it measured 163,389 um2 and passed DRC in the kit's KLayout deck and in Magic,
   and LVS (doc/blocks/dilvox_core.rst).

Frequency response
------------------

.. figure:: plots/response_eeg.png

   Differential gain in the EEG range with the choppers frozen in each phase, extracted core at
   tt, drawn by ``doc/plots/make_plots.py`` from the curves that the response benches wrote in
   ``signoff sim signoff/dilvox.toml ac_eeg ac_ecg noise --corner tt`` on commit 708b377
   (2026-12-25), whose benches simulated the routed netlist of dilvox_ctrl (frozen clock, so
   the logic only holds its state). The two phases lie on top of each other.

.. figure:: plots/response_ecg.png

   The same in the ECG range.

Noise
-----

The input-referred noise over 0.5 to 100 Hz in the EEG range, with the 10 kohm source resistors,
is the larger of the two frozen phases at each corner:

=========  ===========  ==============  ================  =====  ===========
Corner     Total        Chopped part    Unchopped part    NEF    Supply
           (uVrms)      (uVrms)         (uVrms)                  (uA)
=========  ===========  ==============  ================  =====  ===========
tt         0.533        0.521           0.115             6.03   5.46
ss_cold    0.520        0.507           0.116             6.36   5.29
ff_hot     0.572        0.561           0.113             5.80   5.73
=========  ===========  ==============  ================  =====  ===========

The chopped part is the source resistors, CHin, the OTA with its bias and the first cmfb,
taken by their frozen density around 10 kHz over 99.5 Hz. The unchopped part is the
integrator, the second cmfb, the servo and the rest of the bias, integrated at baseband. The
figures are from the extracted core in CI's ``signoff run signoff/dilvox.toml`` on commit
9667476 on 2026-12-24. The limit is 0.8 uVrms at every corner.

.. figure:: plots/noise_density.png

   Input-referred noise density in the EEG range at tt with the 10 kohm sources, from the same
   run's noise bench (0.533 uVrms over the band). The upper curve is the frozen circuit, whose OTA flicker noise is not
   chopped. The lower one is the chopped estimate that the noise row integrates: the chopped
   devices at their density around 10 kHz, the others at baseband. ngspice has no periodic
   noise analysis, so both are estimates from .noise.

Electrode offset
----------------

The servo cancels a DC electrode offset by driving Chp and the auxiliary pair. It held the
output within 15 uV with 3 mV of DC at the input at every corner (servo_hold, 0.15 to 2.9 uV
on the extracted core in CI's run on commit 9667476).
With 4.5 mV it did not: the output drifted 43 uV at tt and 50 uV at ss_cold over 50 cycles,
and with 6 to 12 mV the bench's equilibrium search found no hold point
(``signoff sim signoff/dilvox.toml servo_hold --schematic --corner tt,ss_cold --samples 0
--at electrode_offset=4.5m,6m``, 2026-12-24). The range to plan on is therefore 3 mV, against
the plan's aim of about 10 mV. The cause is open (doc/failures/electrode_offset_range.rst).

Using the output
----------------

The converter must average two samples taken half a chopper period apart, each at least 5 us
after a chopper edge (the middle of each phase, 25 us after the edge, is the natural choice).
The triangle left by the chopped offset is symmetric about its mean over each half period, so
such a pair reads the mean output. A single sample per period would read part of the triangle
as offset, or alias it into the band, and a sample within 2 us of an edge reads part of the
edge step, which is proportional to the signal and so shows as a gain error.

What is not verified
--------------------

- Noise in the chopped circuit is an estimate from frozen .noise runs, since ngspice has no
  periodic noise analysis and its devices are silent in transient.
- The largest input common mode at which the rows hold has not been measured. The rows hold
  the electrodes' common mode static at vdd/2. Nothing holds the OTA gates' common mode at
  50 Hz but their gate-bias elements, so a 50 Hz common mode passes through Cin onto the gates.
  In frozen transient runs of the top level outside CI (core extracted, the rest schematic,
  10 kohm per input, 2 pF per output, not kept as a bench), 0.5 V of 50 Hz common mode at tt
  and 0.3 V at ss_cold lowered the 40 Hz gain by more than the gain row's 0.3 dB, and a chopped
  run at tt with 0.5 V agreed. The project names no working common-mode amplitude.
- The model's common-mode conversion comes from the transistor run described in doc/model.rst,
  which leaves out what that page lists; its CMRR row is a stretch row and gates nothing.
- The transistor benches simulate the hand-written cell netlist of dilvox_ctrl, not the routed
  netlist of its flow, and no bench checks the servo divider's count (signoff/pending).
- Only the core is drawn. The servo, integrator, second CMFB, bias and the wiring between
  blocks are schematics with estimated wire loads; dilvox_ctrl is a routed block of its own,
  not yet placed beside the core.
- Electrode offsets above 3 mV, the fast-settle mode and a ripple-reduction loop are open
  items (signoff/pending).
- The crossings of the ranges run outside CI (doc/crossings.rst); at fast transistors with
  high passives, 1.62 V and 70 C the ECG high-pass corner reads 33.5 mHz, under its window.
- The ECG high-pass corner misses its window at slow transistors, 70 C and 1.62 V (33.4 mHz);
  every other corner and end of the supply and temperature ranges meets it
  (doc/highpass_spread.rst, ``signoff/pending``).
- The ECG offset holds over the ten samples that CI runs (at most 14.41 uV in the run of
  351dfde), but is not shown over twenty: in a run on 7f2467a, with the servo's virtual grounds
  at their DC level and the former search, sample 20 at 0 C read 19.16 uV, 8.9 uV from its own
  null. Samples 11 to 20 do not fit CI's time and are open (``signoff/pending``).
- No bench checks that every clock edge of a chopped run got time points or that the servo
  divider counted 32; each chopped bench checks only that the reset synchroniser stayed
  released. The clock guard of benches/clock.inc resolved every edge in the one offset run
  it was checked on, so the chopped figures of the tables, from the run they name, are not
  shown to come from runs with every edge resolved (``signoff/pending``, servo_divider_count).
- Figures in the prose of this page that name a run before the control logic was synthesised
  come from the hand-written logic netlist; the tables above are from the run they name.

