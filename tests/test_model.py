import math

import numpy
import pytest

from dilvox import model

CASES = model.ROOT / "tests" / "cases"


def synthetic_responses(gain_ratio, unity, highpass):
    frequency = numpy.logspace(math.log10(5e-3), 4, 141)
    return {name: (frequency, model.frozen_transfer(frequency, gain_ratio, unity[name], highpass[name], model.DESIGN_OTA_POLE))
            for name in ("eeg", "ecg")}


def test_frozen_fit_returns_the_parameters_it_was_given():
    unity = {"eeg": 12.0e3, "ecg": 25.0e3}
    highpass = {"eeg": 0.41, "ecg": 0.062}
    parameters, worst = model.fit_frozen(synthetic_responses(99.0, unity, highpass))
    assert worst < 1e-6
    assert parameters["gain_ratio"] == pytest.approx(99.0, rel=1e-5)
    assert parameters["unity_eeg"] == pytest.approx(12.0e3, rel=1e-5)
    assert parameters["unity_ecg"] == pytest.approx(25.0e3, rel=1e-5)
    assert parameters["highpass_eeg"] == pytest.approx(0.41, rel=1e-5)
    assert parameters["highpass_ecg"] == pytest.approx(0.062, rel=1e-5)


def test_frozen_fit_keeps_the_ranges_apart():
    # the ranges' corners swapped between the data sets must come back swapped
    unity = {"eeg": 25.0e3, "ecg": 12.0e3}
    highpass = {"eeg": 0.062, "ecg": 0.41}
    parameters, _ = model.fit_frozen(synthetic_responses(101.0, unity, highpass))
    assert parameters["unity_eeg"] == pytest.approx(25.0e3, rel=1e-5)
    assert parameters["highpass_ecg"] == pytest.approx(0.41, rel=1e-5)


def test_frozen_fit_refuses_a_response_it_cannot_follow():
    responses = synthetic_responses(100.0, {"eeg": 15e3, "ecg": 22e3}, {"eeg": 0.5, "ecg": 0.05})
    frequency, response = responses["eeg"]
    responses["eeg"] = (frequency, response * (1 + 0.5 * (frequency > 20)))
    with pytest.raises(model.ModelError):
        model.fit_frozen(responses)


def test_signed_gain_of_a_known_tone():
    time = numpy.linspace(0, 0.05, 20001)
    electrode = 1e-3 * numpy.sin(2 * math.pi * 40 * time)
    output = 0.05 * numpy.sin(2 * math.pi * 40 * time - 0.3) + 0.01
    assert model.signed_gain(time, output, electrode, 0.0, 0.025, 40.0) == pytest.approx(50.0, rel=1e-4)
    assert model.signed_gain(time, -output, electrode, 0.0, 0.025, 40.0) == pytest.approx(-50.0, rel=1e-4)


def test_fourier_needs_samples_in_its_window():
    time = numpy.linspace(0, 1e-3, 50)
    with pytest.raises(model.ModelError):
        model.fourier(time, time, 40.0, 0.0, 1e-3)


def test_garbled_columns_fail(tmp_path):
    path = tmp_path / "response"
    path.write_text(" 1.0e+01 2.0e+00 nan\n 2.0e+01 1.0e+00 3.0e-01\n")
    with pytest.raises(model.ModelError):
        model.complex_response(path)
    path.write_text(" 1.0e+01 2.0e+00\n")
    with pytest.raises(model.ModelError):
        model.complex_response(path)
    with pytest.raises(model.ModelError):
        model.complex_response(tmp_path / "missing")


def test_printed_figure_missing_or_garbled_fails():
    assert model.printed("gain40_db = 3.9640e+01\n", "gain40_db", "log") == pytest.approx(39.64)
    with pytest.raises(model.ModelError):
        model.printed("gain40 = 1\n", "gain40_db", "log")
    with pytest.raises(model.ModelError):
        model.printed("gain40_db = nan\n", "gain40_db", "log")


def test_latch_devices_are_found_through_the_hierarchy():
    netlist = """.subckt flop CLK D Q VGND VNB
X8 a b c VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X9 a b c VNB sky130_fd_pr__nfet_01v8 w=360000u l=150000u
.ends
.subckt pair clk d q vss
Xone clk d mid vss vss flop
Xtwo clk mid q vss vss
+ flop
.ends
.subckt dilvox_ctrl clk rst vss
Xsync clk rst q vss pair
.ends
"""
    found = model.special_devices(model.read_subcircuits(netlist), "dilvox_ctrl", "xdut.xctrl")
    assert found == ["xdut.xctrl.xsync.xone.x8", "xdut.xctrl.xsync.xtwo.x8"]


def test_welch_reads_a_known_white_density():
    spacing = 1e-3
    values = numpy.random.default_rng(7).normal(0.0, 1e-6, 200000)
    frequency, density = model.welch(values, spacing, 2.0)
    expected = 1e-6 * math.sqrt(2 * spacing)
    middle = (frequency > 10) & (frequency < 400)
    assert numpy.mean(density[middle] ** 2) == pytest.approx(expected ** 2, rel=0.05)


def test_welch_refuses_a_short_record():
    with pytest.raises(model.ModelError):
        model.welch(numpy.zeros(100), 1e-3, 2.0)


def test_triangle_slope_follows_the_phase():
    time = numpy.arange(model.T_OPEN, model.T_CLOSE, 1e-7)
    phase = numpy.floor((time - model.T_RELEASE) / (model.PERIOD / 2)) % 2
    within = time - model.T_RELEASE - numpy.floor((time - model.T_RELEASE) / (model.PERIOD / 2)) * model.PERIOD / 2
    triangle = numpy.where(phase == 0, 1.0, -1.0) * 2.0 * within
    assert model.triangle_slope(time, triangle, model.T_OPEN, model.T_CLOSE) == pytest.approx(2.0, rel=1e-6)
    assert model.triangle_slope(time, -triangle, model.T_OPEN, model.T_CLOSE) == pytest.approx(-2.0, rel=1e-6)
