Dilvox datasheet
================

Dilvox is one channel of a chopper-stabilised, capacitively coupled biopotential amplifier for
SKY130 at 1.62 to 1.98 V and 0 to 70 C. Its gain is Cin/Cfb = 100 (40 dB), set by 100 unit MIM
capacitors against one. The EEG range (range = 0) passes 0.5 to 100 Hz and the ECG range
(range = 1) 0.05 to 150 Hz. Every figure here is a schematic figure: the core is not drawn yet
and no model exists, so nothing is marked as model or extraction. The measured figures and the
run that made them are in the README's results table.

Operation
---------

The electrode signal is chopped at 10 kHz by CHin ahead of the input capacitors, so the
folded-cascode OTA sees it at the chopper frequency. Its output current is demodulated by CHout
into the Miller integrator, whose capacitors (about 200 pF per side in EEG, 133 pF in ECG) set
the low-pass corner at beta gm1/(2 pi Cm). The output is chopped again onto Cfb, which closes
the gain loop while the clock runs. The OTA's offset and flicker noise stay at 10 kHz and are
integrated away, which leaves a small triangle on the output (3.6 mV peak to peak at tt, from
``signoff sim signoff/dilvox.toml offset --corner tt`` on 2026-12-23).

A Gm-C servo integrates the differential output. Its Gm is a 71 pA pfet pair whose current is
divided by 10 (EEG) or 100 (ECG) into an active integrator with 50 pF per side. The servo
output drives Chp through CHhp and the gates of a small degenerated auxiliary pair in the OTA,
so the high-pass loop works with the clock running or held.

Reset (rst high) shorts the integrator's inputs and outputs differentially and clears the
servo, whose virtual grounds are tied to their common-mode reference. The control block
releases the reset on the second clk edge after rst falls.

Blocks and currents
-------------------

.. list-table:: Currents from the block designers' own scratch runs at tt, not sign-off figures
   :header-rows: 1

   * - Block
     - Contents
     - Current (uA)
   * - ota
     - pfet pair w=400 l=1 per side at 1 uA, folded cascode, auxiliary pair at gm1/300
     - 3.0
   * - cmfb (two)
     - differential-difference pairs with lvt nfets
     - 0.2 each
   * - integrator
     - nfet pair with pfet loads driven by cmfb 2, switched Miller capacitors, reset switches
     - 1.07
   * - servo
     - Gm, current divider, active integrator with its own CMFB and Gm output common-mode loop
     - 0.48
   * - bias
     - 250 nA reference, 100 nA per block, vdd/2 and input common-mode references
     - 1.35
   * - dilvox_ctrl
     - non-overlapping phases, two-flop reset synchroniser, range buffers (kit cells)
     - leakage and switching only

The whole amplifier draws 5.45 uA at tt, bias and clock driver included (supply bench of
``signoff run signoff/dilvox.toml`` on 2026-12-23).

Frequency response
------------------

.. figure:: plots/response_eeg.png

   Differential gain in the EEG range with the choppers frozen in each phase, schematic at tt,
   written by ``doc/plots/make_plots.py`` (``make plots``). The two phases lie on top of each
   other. The ECG range and the other corners have no curve yet, because their frozen
   operating point is still open.

Using the output
----------------

The converter must average two samples taken half a chopper period apart. The triangle left
by the chopped offset is symmetric about its mean over each half period, so such a pair reads
the mean output. A single sample per period would read part of the triangle as offset, or
alias it into the band.
