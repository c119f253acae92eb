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

## Results

The tt, ss_cold and ff_hot columns are from CI's whole `signoff run signoff/dilvox.toml` on a
clean clone of commit 9667476 on 2026-12-24 (`bash .ci/run` with an empty HOME). Every bench
there simulated the drawn core from its extracted layout (`make layout`, then Magic's
extraction) with the other blocks as schematics, so signoff labels the rows "on the
schematic". The schematic column is the same row with the whole circuit from its schematics,
from the runs named under the table. Every chopped run resolved the clock edges and checked
that the reset synchroniser stayed released. Each row is a row of the specification's limits,
or of the project's own where it says so. Open items are in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ff_hot | Schematic | State |
|---|---|---|---|---|---|---|
| Gain at 40 Hz, chopped transient, signed (dB) | 39.0 to 40.5 | 39.64 | 39.52 | 39.72 | 39.54 to 39.71 (b) | met |
| Midband gain, EEG, frozen (dB) | 39.7 to 40.3 | 40.02 to 40.04 | 40.01 to 40.02 | 40.04 to 40.05 | 40.00 to 40.02 (a) | met |
| High-pass corner, EEG, frozen (Hz) | 0.35 to 0.65 | 0.502 | 0.404 | 0.575 | 0.404 to 0.573 (a) | met |
| Low-pass corner, EEG, frozen (Hz) | 100 to 200 | 139 | 122 | 155 | 126 to 158 (a) | met |
| Midband gain, ECG, frozen (dB) | 39.7 to 40.3 | 40.02 to 40.03 | 40.01 to 40.02 | 40.02 to 40.03 | 40.00 (a) | met |
| High-pass corner, ECG, frozen (Hz) | 0.035 to 0.065 | 0.0496 | 0.0394 | 0.0538 | 0.0394 to 0.0532 (a) | met |
| Low-pass corner, ECG, frozen (Hz) | 150 to 300 | 208 | 183 | 233 | 189 to 237 (a) | met |
| High-pass corner, EEG, ten mismatch samples at ff_hot (Hz, own row) | 0.35 to 0.65 | | | 0.486 to 0.639 | 0.494 to 0.625 (a) | met |
| High-pass corner, ECG, ten mismatch samples at ff_hot (Hz, own row) | 0.035 to 0.065 | | | 0.0454 to 0.0596 | 0.0436 to 0.0570 (a) | met |
| Input-referred noise, EEG (uVrms) | 0.8 | 0.533 | 0.520 | 0.572 | 0.504 to 0.568 (c) | met |
| Noise efficiency factor (stretch) | 8 | 6.03 | | | 5.92 (c) | met |
| Supply current, drivers included (uA) | 24 | 5.46 | | | not run | met |
| Input impedance (Mohm) | 3 | 3.51 | 3.12 | 3.95 | 3.51 to 4.59 (b) | met |
| Output movement across the Zin window (%, own row) | 2 | 0.013 | 0.010 | 0.020 | 0.0009 to 0.008 (b) | met |
| Residual offset, ten mismatch samples at 0 and 70 C (uV) | 15 | | 0.77 to 10.4 at 0 C; 0.06 to 14.4 at 70 C | | 0.013 to 5.1 at 0 C; 0.067 to 3.4 at 70 C (b) | met |
| Offset read by sample pairs, same samples (uV, own row) | 15 | | 0.82 to 10.4; 0.08 to 14.4 | | same to 0.01 uV (b) | met |
| Ripple of the chopped offset, same samples (mV pp, own row) | 10 | | 0.46 to 3.3; 0.67 to 2.9 | | 0.69 to 4.6 (b) | met |
| Servo step at release, same samples (uV, own row) | 15 | | 0.17 to 11.1; 0.22 to 10.1 | | 1.3 to 9.3 (b) | met |
| Output held by the preset servo (uV, own row) | 15 | 2.86 | 0.15 | 2.07 | 1.34 to 2.70 (b) | met |
| Output CM error 3 ms after power-up (mV) | 50 | 1.9 | 9.9 | 4.8 | 1.9 to 11.8 (b) | met |
| Differential output 3 ms after power-up (mV) | 50 | 0.35 | 0.20 | 0.47 | below 1e-7 (b) | met |
| OTA gates' common mode from vcmi, frozen / chopped (mV, own rows) | 50 | 0.001 / 2.9 | 0.001 / 1.9 | 0.0001 / 4.2 | 0.002 / 3.1 (b) | met |
| Phase margin, gain loop, both ranges and phases (deg) | 55 | 90.0 | 90.2 | 89.8 | 89.8 to 90.2 (b) | met |
| Phase margin, common-mode loops, the servo's own included (deg) | 55 | 68.1 | 70.2 | 65.8 | 65.6 to 70.0 (b) | met |
| Phase margin, servo loop, both ranges (deg) | 55 | 89.0 | 88.6 | 85.9 | 85.8 to 89.0 (b) | met |

Each figure is the worst of that corner's runs, or the span where it says "to". The model, the
logic and its flow are not built yet, so their rows are open. Runs behind the schematic column,
all with `--schematic` or before the core's layout key, on 2026-12-24: (a) `signoff sim
signoff/dilvox.toml ac_eeg ac_ecg --samples 10` on the cells of commit c329434; (b) `signoff
sim` of chopped, offset (`--samples 10`), zin, startup, servo_hold and stability at
the three corners on commit 73da1e9, whose servo mirror diodes were still multi-finger
devices; (c) `signoff sim signoff/dilvox.toml noise` at the three corners with the noise
bench of commit 8721e7b. On the extracted core the offset samples' worst figure rose from
5.1 to 14.4 uV (sample 7 at 70 C, whose servo was still moving by 4.4 uV of input-referred
distance in the window); the cause of that rise is not traced.

![EEG response at tt](doc/plots/response_eeg.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | electrode inputs, each through 10 kohm on the bench, common mode at vdd/2 |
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
runs every bench at every corner and judges its figures), ngspice 45, Magic, Python 3, a Python
with the KLayout module (`$PYTHON_EXE`, /opt/eda/bin/python3 by default) and the SKY130 PDK
under `$PDK_ROOT`. `make layout` draws the core into build/layout, and every bench simulates
it from its extracted layout. On a fresh machine two commands do everything, set-up included:

    make test       # installs pytest and patch where missing, runs the tests of the measurement code
    make signoff    # runs signoff on every configuration in signoff/, then prints the open items

Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is an open item of `signoff/pending`, which CI prints. While designing, one bench runs at
one corner with `make BENCH CORNER=tt` (for example `make noise CORNER=ss_cold`).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, the drawn core `dilvox_core` and the top level `dilvox` |
| layout/ | the drawn core: Magic's device cells and the klayout.db script that places and wires them |
| benches/ | ngspice benches, one for each figure prefix of the limits |
| dilvox/ | Python measurement code: the noise estimate and the NEF |
| signoff/ | the sign-off configuration, the locked limits copy and the open items |
| tests/ | tests of the measurement code, their cases and the planted faults |
| doc/ | the design review, block notes and the notes on design failures |
