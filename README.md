# Dilvox

Dilvox is a chopper-stabilised, capacitively coupled biopotential amplifier for SKY130, sold as
product IP for ECG and EEG patch chips. One channel amplifies the differential electrode signal
by 40 dB over 0.5 to 100 Hz (EEG) or 0.05 to 150 Hz (ECG), selected by a static pin, with an
input-referred noise target of 0.8 uVrms over the EEG band at 1.62 to 1.98 V and 0 to 70 C. It
drives a converter's 2 pF sampling capacitors directly.

```
          CHin     Cin (100 u)                     CHout
 inp --+--[X]--+----||----+ vgp --[ OTA  main pair ]--[X]--[ Miller integrator ]--+-- outp
 inn --+--[X]--+----||----+ vgn --[      aux pair  ]--[X]--[ Cm switched by range]--+-- outn
                          |           ^    CMFB 1              ^    CMFB 2          |
                          |           |                        +---- reset ---------+
                          +--||-- Cfb (1 u) --[X] CHfb <---------------------------+
                          +--||-- Chp (1 u) --[X] CHhp <-- vs [ Gm-C servo ] <-----+
 clk, rst, range --> [ dilvox_ctrl: non-overlapping phases, reset release, range ] --> switches
 ibias 250 nA   --> [ bias: mirrors, vdd/2 and input common-mode references ]     --> blocks
```

The electrode signal is chopped at 10 kHz ahead of the input capacitors, amplified by a
folded-cascode OTA with a large pfet pair in weak inversion, demodulated into a Miller
integrator and chopped back onto the feedback capacitors, so the gain is Cin/Cfb = 100 and the
OTA's offset and flicker noise sit at 10 kHz, where the integrator removes them. A Gm-C servo
integrates the output and feeds it back through a chopped capacitor and a small auxiliary pair,
which sets the high-pass corner.

The control block, dilvox_ctrl, is SystemVerilog (rtl/) that the stock OpenROAD flow builds on
sky130hd, and whose routed netlist `make ctrl` writes as SPICE of kit cells. The transistor
benches still simulate the earlier hand-written cell netlist of the same logic
(cells/dilvox_ctrl.sp); the switch is an open item of `signoff/pending`. A
real-number model of the amplifier in SystemVerilog (model/), run in Verilator, takes its
parameters from transistor runs at each corner and carries what the transistor benches are too
slow for: ten-second spectra with 50 Hz interference and the 0.05 Hz step recovery
(doc/model.rst).

## Results

<!-- results: written by doc/make_tables.py, do not edit -->
Figures from `signoff run` of every configuration on a clean clone of commit 4d42471, 2026-12-31 (dilvox: SIGNOFF OPEN, dilvox_core: SIGNOFF PASS). Each cell is the worst value at that corner, or the span of the values there; the rows without a value are open items of `signoff/pending`.

| Figure | Limit | tt | ss_cold | ff_hot | Mismatch samples | Source | State |
|---|---|---|---|---|---|---|---|
| input-referred noise, EEG range, 0.5 to 100 Hz, 10 kohm sources included (estimate from .noise) (uVrms) | at most 0.8 | 0.5298 to 0.5305 | 0.5172 to 0.5178 | 0.5685 to 0.5693 |  | extracted core | met |
| noise efficiency factor, Itot with bias and clock drivers, B = 99.5 Hz | at most 8 | 5.998 to 6.005 |  |  |  | extracted core | met (stretch) |
| midband gain at 10 Hz, EEG range (dB) | 39.7 to 40.3 | 40.02 to 40.03 | 40.02 to 40.03 | 40.03 to 40.04 |  | extracted core | met |
| midband gain at 10 Hz, ECG range (dB) | 39.7 to 40.3 | 40.02 to 40.03 | 40.01 to 40.02 | 40.02 to 40.03 |  | extracted core | met |
| high-pass corner, EEG range (Hz) | 0.35 to 0.65 | 0.4863 | 0.4526 | 0.4904 |  | extracted core | met |
| high-pass corner, ECG range (Hz) | 0.035 to 0.065 | 0.04816 | 0.04462 | 0.04498 to 0.04499 |  | extracted core | met |
| low-pass corner, EEG range (Hz) | 100 to 200 | 138.9 | 122 | 156 |  | extracted core | met |
| low-pass corner, ECG range (Hz) | 150 to 300 | 207.6 | 182.4 | 233.3 |  | extracted core | met |
| residual offset magnitude, untrimmed, input-referred, mean of 50 chopper cycles (uV) | at most 15 |  |  |  | ss_cold temp=0 0.5202 to 5.719; ss_cold temp=70 0.7833 to 9.098 | extracted core | met |
| differential input impedance from the mean input current with 10 mV DC in (Mohm) | at least 3 | 3.446 | 3.095 | 3.87 |  | extracted core | met |
| supply current with bias and clock drivers, mean over whole chopper cycles (uA) | at most 24 | 5.468 |  |  |  | extracted core | met |
| phase margin of the amplifier loop, both ranges and both frozen phases (deg) | at least 55 | 89.99 to 90.06 | 90.15 to 90.19 | 89.82 to 89.87 |  | extracted core | met |
| phase margin of every common-mode loop (deg) | at least 55 | 68.07 to 180 | 70.15 to 180 | 65.82 to 180 |  | extracted core | met |
| phase margin of the DC servo loop, both ranges (deg) | at least 55 | 88.98 to 89.73 | 88.69 to 89.71 | 84.65 to 89.31 |  | extracted core | met |
| output common-mode error 3 ms after a supply ramp from 0 V (mV) | at most 50 | 1.925 | 9.869 | 4.837 |  | extracted core | met |
| differential output magnitude 3 ms after a supply ramp from 0 V (mV) | at most 50 | 0.3312 | 0.1909 | 0.4662 |  | extracted core | met |
| gain at 40 Hz over one period, chopped transistor transient (dB) | 39 to 40.5 | 39.64 |  |  |  | extracted core | met |
| gain at 40 Hz over one period, chopped transistor transient, every corner (dB) | 39 to 40.5 | 39.64 | 39.52 | 39.72 |  | extracted core | met |
| model 40 Hz gain against the chopped transistor transient at the same corner (dB) | at most 0.2 | 0.0638 | 0.08206 | 0.06929 |  | model against extraction | met |
| CMRR at 50 Hz on the model (dB) | at least 90 | 143.2 | 143.3 | 143.2 |  | model against extraction | met (stretch) |
| self-checking bench failures around the model | at most 0 | 0 |  |  |  | RTL and gate level | met |
| unknown outputs after reset | at most 0 | 0 |  |  |  | RTL and gate level | met |
| routing violations after the stock OpenROAD flow | at most 0 | 0 |  |  |  | routed netlist | met |
| worst setup slack, slow and fast corners (ns) | at least 0 | 8.531 |  |  |  | routed netlist | met |
| worst hold slack, slow and fast corners (ns) | at least 0 | 0.1346 |  |  |  | routed netlist | met |
| residual offset magnitude in the ECG range, untrimmed, input-referred, mean of 50 chopper cycles (uV) | at most 15 |  |  |  | ss_cold range_level=1 temp=0 0.8924 to 10.45; ss_cold range_level=1 temp=70 1.097 to 14.41 | extracted core | met |
| distance of the worst switch gate from its rail in the frozen EEG response runs (mV) | at most 50 | 2.138e-06 | 5.14e-07 | 3.412e-05 |  | extracted core | met |
| distance of the worst switch gate from its rail in the frozen ECG response runs (mV) | at most 50 | 2.138e-06 | 5.14e-07 | 3.412e-05 |  | extracted core | met |
| distance of the worst switch gate from its rail in the frozen noise runs (mV) | at most 50 | 2.138e-06 | 5.14e-07 | 3.412e-05 |  | extracted core | met |
| distance of the worst switch gate from its rail in the frozen loop-gain runs (mV) | at most 50 | 2.138e-06 | 5.14e-07 | 3.412e-05 |  | extracted core | met |
| distance of the OTA gates' common mode from vcmi in the frozen EEG response runs (mV) | at most 50 | 0.001064 | 0.0003546 to 0.000822 | 9.568e-05 |  | extracted core | met |
| distance of the OTA gates' mean common mode from vcmi over the chopped run's window (mV) | at most 50 | 2.878 | 1.891 | 4.194 |  | extracted core | met |
| movement of the output across the input-impedance window, in per cent of its settled 1 V (%) | at most 2 | 0.01159 | 0.01297 | 0.02054 |  | extracted core | met |
| input-referred output drift over 50 chopper cycles with DC input and the servo preset to cancel it (uV) | at most 15 | 3.008 | 0.2562 | 3.48 |  | extracted core | met |
| offset read by a converter that averages two output samples half a chopper period apart (uV) | at most 15 |  |  |  | ss_cold temp=0 0.5785 to 5.673; ss_cold temp=70 0.7769 to 9.049 | extracted core | met |
| peak-to-peak output ripple from the OTA's chopped offset over 50 chopper cycles, no signal (mV) | at most 10 |  |  |  | ss_cold temp=0 0.4607 to 3.263; ss_cold temp=70 0.6534 to 2.816 | extracted core | met |
| input-referred step of the servo output over the 2 ms after release from reset, so the output starts within the offset limit (uV) | at most 15 |  |  |  | ss_cold temp=0 0.1934 to 14.74; ss_cold temp=70 0.129 to 11.52 | extracted core | met |
| model 40 Hz gain against the chopped transistor transient at the typical corner alone (dB) | at most 0.2 | 0.0638 |  |  |  | model against extraction | met |
| EEG high-pass corner over mismatch samples, servo operating point included (Hz) | 0.35 to 0.65 |  |  |  | ff_hot 0.4462 to 0.5561 | extracted core | met |
| ECG high-pass corner over mismatch samples, servo operating point included (Hz) | 0.035 to 0.065 |  |  |  | ff_hot 0.03961 to 0.05316 | extracted core | met |
| EEG high-pass corner at both ends of the supply range and of the temperature range, at every corner (Hz) | 0.35 to 0.65 | 0.4072 to 0.56 | 0.3576 to 0.4895 | 0.4629 to 0.6405 |  | extracted core | met |
| ECG high-pass corner at both ends of the supply range and of the temperature range, at every corner (Hz) | 0.035 to 0.065 | 0.03776 to 0.05535 | 0.03335 to 0.04826 | 0.04271 to 0.06324 |  | extracted core | open |
| input-referred noise density of the extracted core at 10 kHz, choppers frozen, 10 kohm sources included (nV/rtHz) | at most 78 | 52.23 | 50.82 | 56.27 |  | extraction | met |
<!-- end of results -->

One row is open in `signoff/pending`. The ECG high-pass corner meets its window at the
three corners and over the mismatch samples, but spreads 1.90 times over every corner and
both ends of the supply and temperature ranges against the 1.86 that the window allows, and
reads 33.4 mHz at ss, 70 C, 1.62 V (doc/highpass_spread.rst). The offset rows run both
ranges: the locked offset row, with its converter, ripple and release rows, in EEG, and the
ECG row beside them. Every offset run starts the servo's virtual grounds at their DC level,
found by a run with the clock held, and runs its window at the null that its own servo rate
gives, once more where the first window stood more than 4 uV from it. In the table's run the
EEG runs read 0.52 to 9.10 uV and the ECG runs 0.89 to 14.41 uV (sample 10 at ss, 1.62 V, 70 C), every run within 3.7 uV of its
own null, so the ECG row is met over the ten samples that CI runs. It is not shown met over
twenty: a run on 7f2467a, with the former search, read sample 20 at 0 C at 19.16 uV, 8.9 uV
from its own null; samples 11 to 20 are open in `signoff/pending`, because CI's time does not
hold them (doc/failures/servo_null.rst). The largest EEG release step, 14.74 uV at 0 C
(sample 10), is within 0.3 uV of its 15 uV limit. Every chopped bench carries the clock guard
of benches/clock.inc (doc/failures/ci_time.rst). The guard resolved every edge in the offset
run it was tried on, but no bench checks that every clock edge got time points or that the
servo divider counted 32; each chopped bench checks only that the reset synchroniser stayed
released (`signoff/pending`, servo_divider_count).

The table's run, on 4d42471, took 5458 s on this machine's 8 cores (sign-off spec phase
4407 s, planted faults 868 s), against the project's budget of 60 minutes, which is open in
`signoff/pending`; its figures equal those of the run on 351dfde, the same benches, which took
7301 s, past the 7200 s in which a landing run must end. The offset bench costs most: 19,791 of
about 34,100 core-seconds of the table's spec phase, by its run folders' times. Why the runs went past CI's 7200 s, and what made
them cheaper, is in doc/failures/ci_time.rst.

![EEG response at tt](doc/plots/response_eeg.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | electrode inputs, each through 10 kohm on the bench; the rows are met with the electrodes' common mode static at vdd/2. A large 50 Hz common mode reaches the OTA gates through Cin and lowers the gain: 0.5 V at tt and 0.3 V at ss_cold lowered the 40 Hz gain by more than the gain row allows |
| outp, outn | analog out | differential output, common mode at vdd/2, 2 pF load each |
| clk | digital in | 10 kHz chopper clock, 50% duty |
| rst | digital in | power-on reset, active high; the circuit releases it on a clk edge |
| range | digital in | 0 selects EEG, 1 selects ECG (static) |
| ibias | analog in | 250 nA sunk by the IP from a source tied to vdd |

The converter that samples outp and outn must average two samples taken half a chopper period
apart, each at least 5 us after a chopper edge, where the output steps by about 7 % of its level
and recovers (doc/datasheet.rst, "Using the output"). The chopped OTA offset leaves a triangle at 10 kHz on the output, and such a pair
cancels it (see doc/design_review.rst, finding 11).

The servo cancels a DC electrode offset of up to 3 mV at every corner with the output held
within 15 uV (the servo_hold row). At 4.5 mV it no longer held the output (43 uV of drift at
tt, 50 uV at ss_cold), which is less than the plan's range of about 10 mV and is an open item
(doc/failures/electrode_offset_range.rst). Larger offsets, as dry electrodes give, need the
coarse cancellation path and the fast-settle mode that are later work.

## Getting started

The project needs the sign-off command `signoff` on the PATH (the project's sign-off, which
runs every bench at every corner and judges its figures), ngspice 45, Magic, Yosys, OpenROAD
with OpenROAD-flow-scripts (`$FLOW_HOME`, /opt/orfs/flow by default), Verilator, Icarus
Verilog, Python 3, a Python with the KLayout module (`$PYTHON_EXE`, /opt/eda/bin/python3 by
default) and the SKY130 PDK under `$PDK_ROOT`. `make layout` draws the core into build/layout,
and `make ctrl` builds the control logic through the flow into build/logic, which the logic
bench's gate-level reset test reads. On a fresh machine two commands do everything, set-up included:

    make test       # installs pytest, patch, Verilator and Icarus where missing, runs the project's tests
    make signoff    # draws the core, builds the logic, runs signoff on every configuration, prints the open items

Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is an open item of `signoff/pending`, which CI prints. `make` alone lists the targets.
While designing, one bench runs at one corner with `make BENCH CORNER=tt` (for example
`make noise CORNER=ss_cold`). The results table above is written by `make tables RUN=DIR` from
a whole sign-off run in the project tree DIR, and the datasheet's plots by `make plots RUN=DIR`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each analog block, the drawn core `dilvox_core` and the top level `dilvox` |
| rtl/ | dilvox_ctrl in SystemVerilog |
| flow/ | the stock OpenROAD flow's settings and constraints for dilvox_ctrl |
| model/ | the real-number SystemVerilog model of the amplifier |
| verif/ | the logic's self-checking testbench around the model, and its reset test |
| layout/ | the drawn core: Magic's device cells and the klayout.db script that places and wires them |
| benches/ | ngspice benches, one for each figure prefix of the limits |
| dilvox/ | Python: the noise estimate and NEF, the model, logic and flow benches, the netlist writer and the logic's starting states |
| signoff/ | the sign-off configurations, the locked limits copy and the open items |
| tests/ | tests of the project's code, their cases and the planted faults |
| doc/ | the datasheet, the design review, block notes, the notes on design failures, and the table and plot scripts |
