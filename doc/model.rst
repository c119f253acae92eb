Behavioural model
=================

The model is real-number SystemVerilog, run in Verilator. It follows the amplifier's own
equations rather than a fitted transfer function, so that chopping, reset and the phases of
dilvox_ctrl act on it as they act on the circuit. The model bench (``python3 -m dilvox.model``)
fits its parameters to transistor runs at one corner, runs it at the same corner, and compares
its 40 Hz gain with a chopped transistor run over one 40 Hz period.

Equations
---------

The chopper sign ``m`` is +1 while ph1 alone is high and -1 while ph2 alone is high. When both
are high (overlap) the input is shorted, and when neither is (dead time) nothing is connected,
so ``m`` is 0 in both cases. Every state advances by ``DT`` on each rising edge of ``tick``:

.. code-block:: text

   beta  = 1 / (G n)
   vg    = beta (m (G (vin + vn + kcm vcm - vs) - vout) + G vos)
   vx   += (1 - exp(-2 pi fo DT)) (vg - vx)
   vout += 2 pi fu DT (m vx - vout / A0)
   vs   += 2 pi fhp DT vout / G

The first line is the charge balance at the OTA's gates. The electrode signal, its
input-referred noise ``vn``, the common mode converted by the electrodes' imbalance and the
servo's correction ``vs`` are chopped by CHin, and the output comes back through CHfb with the
same sign. The OTA's offset ``vos`` enters behind CHin, so CHout turns it into a 10 kHz
triangle on the output. The OTA follows ``vg`` with the pole ``fo``, and CHout demodulates its
current into the Miller integrator, whose unity-gain frequency is ``fu`` (gm1/(2 pi Cm)) and DC
gain ``A0``. The servo integrates the output and feeds it back ahead of CHin, which sets the
high-pass corner ``fhp``. While rsti is high the integrator, the OTA state and the servo are
held at zero.

With the choppers standing still the same equations give

.. code-block:: text

   H(s) = G / (1 + (s / wu + 1 / A0) (1 + s / wo) / beta + whp / s)

which is what the bench fits to the frozen responses. The low-pass corner is ``beta fu``.

The noise ``vn`` is white with the density ``ew`` plus a flicker part ``ew^2 fc / f``. The
flicker part is the sum of twelve first-order sections with corners from 0.01 Hz, four times
apart, each driven by its own share of white noise. Every sample comes from one xorshift
generator, seeded by the ``SEED`` parameter (or ``+dilvox_seed``), so a run repeats exactly.

Parameters
----------

Each parameter has a round default in ``model/dilvox_model.sv``, so a testbench can use the model
with no file. The bench writes the fitted values to a file of ``name value`` lines and passes it
as ``+dilvox_params=FILE``.

==================  ===============================================  =================================  ==============
Parameter           Meaning                                          Made by                            tt
==================  ===============================================  =================================  ==============
gain_ratio          G, Cin/Cfb with the loop's finite gain           frozen responses, both ranges      100.44
noise_gain          n, Ctot/Cin                                      design value                       1.08
forward_gain        A0, OTA and integrator at DC                     design value                       1e5
unity_eeg           fu, EEG                                          frozen EEG response                15.04 kHz
unity_ecg           fu, ECG                                          frozen ECG response                22.55 kHz
ota_pole            fo                                               design value                       300 kHz
highpass_eeg        fhp, EEG                                         frozen EEG response                0.503 Hz
highpass_ecg        fhp, ECG                                         frozen ECG response                0.0504 Hz
white_density       ew, input-referred                               .noise, both phases                52.2 nV/rtHz
flicker_corner      fc                                               .noise, both phases                0.76 Hz
ota_offset          vos, input-referred, behind CHin                 chopped residual run               10.8 uV
common_mode_gain    kcm, differential input per volt of common mode  frozen 50 Hz common-mode run       6.9e-8
==================  ===============================================  =================================  ==============

The tt column is from the fit that starts at 0.1 Hz (see Results). The frozen responses fix only the product of ``fu`` and ``beta``, and ``A0`` only together
with ``G``, so ``noise_gain`` and ``forward_gain`` keep their design values. ``ota_pole`` is
also a design value: the loop crosses over near the low-pass corner, far below the OTA's
bandwidth, and above about 2 kHz the frozen response is shaped by the integrator's nulling
resistor, which the model does not carry.

Runs of the bench
-----------------

At each corner the bench writes its own ngspice decks into ``$SIGNOFF_DIR``. They include
``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST`` (which holds the extracted core and the other
blocks) and ``cells/dilvox.sp``, with the fixture of the transistor benches: 10 kohm
electrodes, a kit buffer for the clock and 2 pF converter loads. Two runs go at a time, one
thread each.

* ``frozen_eeg``: the frozen set-up of the response benches, both clock levels. Each level
  gives the differential response from 5 mHz to 10 kHz and the .noise run of the noise bench,
  with its latch devices set to tnoimod = 0. The bench finds those devices in the netlist, so
  the list follows whatever the control logic is built from.
* ``frozen_ecg``: the same responses in ECG, and at 50 Hz the differential response and the
  common-mode response with Rsn 1 % high.
* ``chopped_residual``: the timing of the chopped benches (release on the first clock edge, 20
  cycles to settle, 50 measured) with no input.
* ``chopped_40hz``: the 40 Hz run of the chopped bench, 1 mV from the release, measured over
  one period 50 cycles after release.

Both chopped runs check that the reset synchroniser stays released, and the frozen runs check
every switch gate against its rail.

The fits are made as follows. The mean of the two frozen phases is what chopping averages, and
the response fit is a damped Gauss-Newton on the complex logarithm of ``H`` between 0.1 Hz and
500 Hz, both ranges at once, with one ``G``. The bench fails if any point is off by more than
0.05 in log units. The noise follows the project's noise estimate:
the chopped devices (the source resistors, the core and its bias) count with their density
around 10 kHz, which chopping brings into the band as white noise, and the unchopped devices
with their baseband density fitted as ``a + b/f`` between 1 and 50 Hz. The offset is scaled
until the model's triangle has the transistors' mean slope within each phase, edges left out.
For the common mode, what converts between CHin and CHout changes sign with the phase and is
moved to 10 kHz by chopping, so ``kcm`` is the mean of the two phases' common-mode response
over the mean of their differential response.

The model is then compiled with ``DT`` = 1 us and run by ``model/dilvox_model_bench.sv`` with
the transistor run's own release time:

* the 40 Hz tone over the same window, measured with the same Fourier integrals as the chopped
  bench, which gives ``gain_error_db``;
* ten seconds in ECG with 0.5 V of 50 Hz common mode and no noise, and ten seconds with 1 mV
  of 50 Hz differential input, whose ratio gives ``cmrr_50hz_db``;
* ten seconds in ECG with noise and the same common mode, written as ``model_spectrum.csv``
  (input-referred density, 2 s Hann segments);
* a 1 mV step at 0.5 s in ECG, 20 s long, written as ``model_step_ecg.csv``.

``python3 doc/plots/model_plots.py RUN_FOLDER`` turns the two files into the plots below.

What the model leaves out
-------------------------

* The step at each chopper edge. CHfb connects each output to the Cfb plate that held the other
  output, the output steps by about 7 % of its level and the integrator restores it in about
  0.7 us. Together with the other edge transients this is most of the difference between the
  frozen and chopped 40 Hz gains, and so most of ``gain_error_db``.
* The extra low-frequency term of the frozen ECG response. With the clock held, the gate bias
  elements give the servo loop a second integrator that chopping removes. Below about 0.1 Hz
  the frozen response departs from the model (0.16 in log units at 30 mHz at ff_hot), so the
  fit starts at 0.1 Hz.
* The servo's own chopper at clk/32 (``sph1`` is a port only), the charge injection of every
  switch, the spikes at the edges and the residual DC offset at the servo's null.
* The frozen common-mode run leaves out the chopped input's switched-capacitor current. Under
  a common-mode input that current follows the small difference between the two inputs, so we
  expect it to change ``kcm`` little, but it has not been simulated.
* The noise is the frozen estimate of the noise bench, since ngspice has no periodic noise
  analysis. Chopping in the model moves nothing but the offset.
* Saturation, slew, the supply and every nonlinearity.

Results
-------

The runs below are ``signoff sim signoff/dilvox.toml model --corner CORNER --samples 0`` on
2026-12-24, on commit 7ae42ed with the model's files added, the core simulated from its
extracted layout and the other blocks from their schematics. ss_cold and ff_hot ran their
decks one at a time (``DILVOX_MODEL_JOBS=1``). Those runs fitted from 20 mHz. At ff_hot the
frozen low-frequency term then broke the fit (0.161 in log units) and the bench failed, so the
fit now starts at 0.1 Hz. The second block of the table is the fit and model part of the bench
(``dilvox.model.evaluate``) run again with the 0.1 Hz start on the same transistor runs (for
tt, a run of the same decks from the bench's own code in a scratch folder). The whole bench
has not been rerun at any corner since that change.

==========================================  ==========  ==========  ==========
Figure                                      tt          ss_cold     ff_hot
==========================================  ==========  ==========  ==========
40 Hz gain, chopped transistor run          39.639 dB   39.521 dB   39.720 dB
Fitted from 20 mHz: model 40 Hz gain        39.714 dB   39.612 dB   failed
Fitted from 20 mHz: gain_error_db           0.075 dB    0.091 dB    failed
Fitted from 0.1 Hz: model 40 Hz gain        39.706 dB   39.602 dB   39.797 dB
Fitted from 0.1 Hz: gain_error_db           0.067 dB    0.081 dB    0.077 dB
Fitted from 0.1 Hz: worst log error         0.004       0.013       0.031
Fitted from 0.1 Hz: cmrr_50hz_db            143.3 dB    143.6 dB    142.9 dB
Fitted from 0.1 Hz: 1 mV ECG step peak      99.9 mV     99.9 mV     100.1 mV
Fitted from 0.1 Hz: step to 1/e             3.19 s      3.97 s      2.78 s
==========================================  ==========  ==========  ==========

The limit on ``gain_error_db`` is 0.2 dB. At tt the frozen response alone reads 39.713 dB at
40 Hz, so the model stands for it within 0.01 dB and nearly all of ``gain_error_db`` is the
chopped circuit's edge behaviour. The common-mode figure rests on the frozen run's 1 %
imbalance. Taken phase by phase, the frozen common-mode response is about 58 dB below the
differential one, and almost all of that changes sign with the phase, so it is chopped away.
The model's 50 Hz line at 0.5 V of common mode lies below its noise floor in the spectrum
(tt run, ``python3 doc/plots/model_plots.py`` on its folder).

.. image:: plots/model_spectrum.png

.. image:: plots/model_step_ecg.png

Planted fault
-------------

``tests/faults/output_node_wire_load.patch`` enters the wire loads of the OTA outputs ahead of
CHout as 15 pF in place of 15 fF. The frozen runs cannot see it, since with CHout standing
still the capacitors only load a node that the integrator holds, and the fitted model is
unchanged. In chopped operation CHout swaps them between the integrator's inputs at every edge,
and the chopped 40 Hz gain falls. On a patched copy of the tree, ``signoff sim
signoff/dilvox.toml model --corner tt --samples 0`` (2026-12-24, fit from 20 mHz) gave
39.459 dB on the transistors against 39.715 dB on the model, so ``gain_error_db`` = 0.257 dB
and the row failed. With the fit from 0.1 Hz the model reads about 0.01 dB lower at tt, which
leaves about 0.25 dB. In the faults phase of the whole run on 351dfde (2026-12-31) the patched
copy read 0.247 dB at tt and 0.275 dB at ss_cold. The fault aims at the row model_gain_tt, the
same limit at tt alone, because a fault reruns its row at every corner of that row, and the
three corners of model_gain ran there in two waves of about 15 minutes.
