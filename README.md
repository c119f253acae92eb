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

The figures below are schematic figures (no part of the circuit is drawn yet), each from
`signoff sim signoff/dilvox.toml BENCH --corner CORNER --samples 0` on 2026-12-24 at the corner
named, with the cells of the commit that carries this table. Each row is a row of the
specification's limits, or of the project's own where it says so. Open rows are listed, with
their reasons, in `signoff/pending`, and CI's `signoff run` decides every row.

| Figure | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| Gain at 40 Hz, chopped transient (dB) | 39.0 to 40.5 | 39.64 | 39.53 | 39.72 | met |
| Midband gain, EEG, frozen (dB) | 39.7 to 40.3 | 40.01 | 40.00 | 40.03 | met |
| High-pass corner, EEG, frozen (Hz) | 0.35 to 0.65 | 0.537 | 0.365 | 0.727 | open at ff_hot |
| Low-pass corner, EEG, frozen (Hz) | 100 to 200 | 140 | 125 | 155 | met |
| Midband gain, ECG, frozen (dB) | 39.7 to 40.3 | 40.00 | 40.00 | 40.00 | met |
| High-pass corner, ECG, frozen (Hz) | 0.035 to 0.065 | 0.0538 | 0.0365 | 0.0726 | open at ff_hot |
| Low-pass corner, ECG, frozen (Hz) | 150 to 300 | 209 | 187 | 233 | met |
| Input-referred noise, EEG (uVrms) | 0.8 | 0.533 | no value | 0.581 | open at ss_cold |
| Noise efficiency factor (stretch) | 8 | 6.03 | | | met |
| Supply current, drivers included (uA) | 24 | 5.45 | | | met |
| Input impedance (Mohm) | 3 | 4.11 | 3.63 | 4.70 | met |
| Output settled when the Zin window opens (%, own row) | 2 | 11.2 | 13.6 | 9.3 | open, out of reach as written |
| Residual offset, mismatch samples at 0 and 70 C (uV) | 15 | 0.04 (nominal) | 2.4 to 781 at 0 C; 0.35 to 132 at 70 C (6 of 10) | | open |
| Output held by the preset servo (uV, own row) | 15 | 2.0 | no value | 2.0 | open at ss_cold |
| Output CM error 3 ms after power-up (mV) | 50 | 21.4 | 8.0 | 8.5 | met |
| Differential output 3 ms after power-up (mV) | 50 | 1e-4 | 1e-7 | 2e-7 | met |
| Phase margin, gain loop, both ranges and phases (deg) | 55 | 90.0 | 90.2 | 89.7 | met |
| Phase margin, common-mode loops (deg) | 55 | 86.7 to 114.7 | 87.2 to 113.6 | 88.0 to 115.0 | met |
| Phase margin, servo loop, both ranges (deg) | 55 | 89.8 | 89.9 | 89.6 | met |

Each figure of a range of runs is the worst of that corner's runs, or the span where it says
"to". The noise run at ss_cold gives no figure: the .op inside ngspice's .noise still misses
the released state there (doc/failures/noise_op_internal_nodes.rst). The common-mode margins
cover the first-stage and integrator loops; the servo's own two common-mode loops (its
integrator's CMFB and its Gm output loop) have no probe yet, and that row does not cover them. The offset figures at ss_cold, and the
settling figure at ff_hot, are from the whole `signoff run signoff/dilvox.toml` of CI on a
clean clone on 2026-12-24: ten mismatch samples at each temperature, each started at the
servo's chopped equilibrium, whose own null sets them (doc/failures/servo_null.rst). At 70 C
four samples give no value: in three the first .op stops on an error of the xhigh_po model in
the OTA, and in one the search finds no null (see `signoff/pending`). The settling
row asks a single-pole ECG response for a low-pass corner above the 300 Hz that lp_ecg allows,
so it stays open as written.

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
apart. The chopped OTA offset leaves a triangle at 10 kHz on the output, and such a pair
cancels it (see doc/design_review.rst, finding 11).

## Getting started

The project needs the sign-off command `signoff` on the PATH (the project's sign-off, which
runs every bench at every corner and judges its figures), ngspice 45, Python 3 and the SKY130
PDK under `$PDK_ROOT`. On a fresh machine two commands do everything, set-up included:

    make test       # installs pytest and patch where missing, runs the tests of the measurement code
    make signoff    # runs signoff on every configuration in signoff/, then prints the open items

Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is an open item of `signoff/pending`, which CI prints. While designing, one bench runs at
one corner with `make BENCH CORNER=tt` (for example `make noise CORNER=ss_cold`).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the top level `dilvox` |
| benches/ | ngspice benches, one for each figure prefix of the limits |
| dilvox/ | Python measurement code: the noise estimate and the NEF |
| signoff/ | the sign-off configuration, the locked limits copy and the open items |
| tests/ | tests of the measurement code, their cases and the planted faults |
| doc/ | the design review, block notes and the notes on design failures |
