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

The figures below are schematic figures (no part of the circuit is drawn into the sign-off
yet), all from CI's whole `signoff run signoff/dilvox.toml` on a clean clone of commit 92128ea
on 2026-12-24. Every chopped run there resolved the clock edges (1 ns source edges) and was
checked for a reset synchroniser that stayed released; a run that failed the check gives no
figure ("void"). Each row is a row of the specification's limits, or of the project's own where
it says so. Open rows are listed, with their reasons, in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| Gain at 40 Hz, chopped transient, signed (dB) | 39.0 to 40.5 | 39.64 | 39.51 | void | open at ff_hot |
| Midband gain, EEG, frozen (dB) | 39.7 to 40.3 | 40.01 | 40.00 | 40.03 | met |
| High-pass corner, EEG, frozen (Hz) | 0.35 to 0.65 | 0.537 | 0.365 | 0.727 | open at ff_hot |
| Low-pass corner, EEG, frozen (Hz) | 100 to 200 | 140 | 125 | 155 | met |
| Midband gain, ECG, frozen (dB) | 39.7 to 40.3 | 40.00 | 40.00 | 40.00 | met |
| High-pass corner, ECG, frozen (Hz) | 0.035 to 0.065 | 0.0538 | 0.0365 | 0.0726 | open at ff_hot |
| Low-pass corner, ECG, frozen (Hz) | 150 to 300 | 209 | 187 | 233 | met |
| Input-referred noise, EEG (uVrms) | 0.8 | 0.533 | no value | void | open |
| Noise efficiency factor (stretch) | 8 | 6.03 | | | met |
| Supply current, drivers included (uA) | 24 | 5.45 | | | met |
| Input impedance (Mohm) | 3 | 4.19 | 3.56 | 4.84 | met |
| Output movement across the Zin window (%, own row) | 2 | 8.1 | 0.05 | 5.2 | open |
| Residual offset, mismatch samples at 0 and 70 C (uV) | 15 | | 2.3 to 766 at 0 C (9 of 10); 0.09 to 29.5 at 70 C (4 of 10) | | open |
| Output held by the preset servo (uV, own row) | 15 | 1.9 | 3.7 | 2.0 | met |
| Output CM error 3 ms after power-up (mV) | 50 | 0.87 | 8.0 | void | open at ff_hot |
| Differential output 3 ms after power-up (mV) | 50 | 2e-6 | 3e-8 | void | open at ff_hot |
| Phase margin, gain loop, both ranges and phases (deg) | 55 | 90.0 | 90.1 | 89.7 | met |
| Phase margin, common-mode loops (deg) | 55 | 86.7 to 114.7 | 87.2 to 113.6 | 88.0 to 115.0 | met |
| Phase margin, servo loop, both ranges (deg) | 55 | 89.8 | 89.9 | 89.6 | met |

Each figure of a range of runs is the worst of that corner's runs, or the span where it says
"to". At ff_hot the reset synchroniser rose after release in the chopped, start-up and noise
runs, and the benches' check voided them (doc/failures/clock_edges.rst). At ss_cold the frozen
noise circuit does not amplify, because the OTA gates float 0.35 V from their reference. The
offset samples that give no value stop on the xhigh_po model of the OTA's auxiliary
degeneration or on a failed transient .op. The common-mode margins cover the first-stage and
integrator loops; the servo's own two common-mode loops have no probe yet.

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
