import math
from pathlib import Path

import pytest

from dilvox import noise

CASES = Path(__file__).parent / "cases"
BAND = 99.5
SOURCES = ["rsp"]


def test_white_density_answers_e_sqrt_b():
    chopped, unchopped = noise.estimate(noise.read_raw(CASES / "white.noise"), "xdut", SOURCES)
    assert chopped == pytest.approx(math.hypot(30e-9, 40e-9) * math.sqrt(BAND), rel=1e-6)
    assert unchopped == pytest.approx(10e-9 * math.sqrt(BAND), rel=1e-6)


def test_flicker_integrates_over_ln_200():
    vectors = noise.read_raw(CASES / "flicker.noise")
    chopped, unchopped = noise.estimate(vectors, "xdut", SOURCES)
    assert unchopped == pytest.approx(1e-6 * math.sqrt(math.log(200)), rel=1e-6)
    assert chopped == pytest.approx(50e-9 * math.sqrt(BAND), rel=1e-6)


def test_flicker_band_edges_swapped_fail():
    vectors = noise.read_raw(CASES / "flicker.noise")
    frequency, density = vectors["frequency"], vectors["onoise.m.xdut.xint.xpair1.msky130_fd_pr__nfet_01v8"]
    forward = noise.band_power(frequency, density, 0.5, 100)
    assert forward == pytest.approx((1e-6 * 100) ** 2 * math.log(200), rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.band_power(frequency, density, 100, 0.5)


def test_steep_segment_of_a_quiet_device_integrates():
    # a density that jumps 80 decades in power between two points, as a device with next to no
    # noise does in ngspice; the power law through the two points integrates to s2 f2 / (slope + 1)
    # over the whole segment, within the rounding of the exponent
    frequency, density = [8912.5, 10000.0], [math.sqrt(6.6e-57), math.sqrt(3.4e-49)]
    slope = math.log(3.4e-49 / 6.6e-57) / math.log(10000.0 / 8912.5)
    expected = (3.4e-49 * 10000.0 - 6.6e-57 * 8912.5) / (slope + 1)
    assert noise.band_power(frequency, density, 8912.5, 10000.0) == pytest.approx(expected, rel=1e-6)
    half = noise.band_power(frequency, density, 8912.5, 9500.0)
    assert 0 < half < expected / 100


def test_flicker_depends_on_which_edge_is_low():
    vectors = noise.read_raw(CASES / "flicker.noise")
    frequency, density = vectors["frequency"], vectors["onoise.m.xdut.xint.xpair1.msky130_fd_pr__nfet_01v8"]
    low_band = noise.band_power(frequency, density, 0.5, 1.0)
    high_band = noise.band_power(frequency, density, 50, 100)
    assert low_band == pytest.approx(high_band, rel=1e-6)
    assert noise.band_power(frequency, density, 0.5, 50) > 5 * noise.band_power(frequency, density, 50, 100)


def test_nef_known_answer():
    # 0.58 uVrms with 7.5 uA at 27 C
    assert noise.nef(0.58e-6, 7.5e-6, 27.0) == pytest.approx(7.690, rel=1e-3)


def test_nef_grows_with_current_and_noise():
    base = noise.nef(0.5e-6, 8e-6, 27.0)
    assert noise.nef(1.0e-6, 8e-6, 27.0) == pytest.approx(2 * base, rel=1e-9)
    assert noise.nef(0.5e-6, 32e-6, 27.0) == pytest.approx(2 * base, rel=1e-9)


def test_nef_refuses_zero_current():
    with pytest.raises(noise.NoiseError):
        noise.nef(0.5e-6, 0.0, 27.0)


def test_garbled_noise_file_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / "garbled.noise")


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.noise")


def test_missing_source_resistor_fails():
    with pytest.raises(noise.NoiseError):
        noise.estimate(noise.read_raw(CASES / "white.noise"), "xdut", ["rsp", "rsn"])


def test_command_fails_on_garbled_file(capsys):
    assert noise.main([str(CASES / "garbled.noise"), "--source", "rsp", "--temp", "27"]) == 1
    assert "Error" in capsys.readouterr().err


def test_command_fails_without_current_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_db = 40\n")
    assert noise.main([str(CASES / "white.noise"), "--source", "rsp", "--log", str(log), "--temp", "27"]) == 1


def test_command_prints_both_parts_and_nef(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("itot_ua = 7.5\n")
    assert noise.main([str(CASES / "white.noise"), "--source", "rsp", "--log", str(log), "--temp", "27"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["vni_uvrms"]) == pytest.approx(math.sqrt(50e-9 ** 2 + 10e-9 ** 2) * math.sqrt(BAND) * 1e6, rel=1e-5)
    assert float(printed["nef"]) > 0


def test_circuit_without_gain_fails(tmp_path):
    text = (CASES / "white.noise").read_text()
    lines = text.split("\n")
    # divide the output spectrum by 1000: the same densities with a gain of 0.1
    names = [line.split("\t")[2] for line in lines if line.startswith("\t") and line.count("\t") == 3]
    output = names.index("onoise_spectrum")
    values = text.partition("Values:\n")[2].split()
    width = len(names) + 1
    for point in range(len(values) // width):
        spot = point * width + 1 + output
        values[spot] = f"{float(values[spot]) / 1000:.15e}"
    broken = tmp_path / "flat.noise"
    broken.write_text(text.partition("Values:\n")[0] + "Values:\n" + " ".join(values) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.estimate(noise.read_raw(broken), "xdut", SOURCES)
