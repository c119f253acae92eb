"""The stability bench's Tian includes against loops whose phase margin is known."""

import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "tian_loop.sp"


def expected_margin():
    """Phase margin of 1000 * 0.999 / ((1 + jf/f1)(1 + jf/f2)), from its 0 dB crossing."""
    f1 = 1 / (2 * math.pi * 1e6 * 1e-9)
    f2 = 1 / (2 * math.pi * 1e3 * 1e-9)

    def loop(f):
        return 1000 * (1e6 / (1e6 + 1e3)) / ((1 + 1j * f / f1) * (1 + 1j * f / f2))

    low, high = f1, 100 * f2
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


@pytest.fixture(scope="module")
def printed():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT / "benches", capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"(?m)^(pm_\w+) = (\S+)$", run.stdout))
    if run.returncode or len(found) != 3:
        pytest.fail(f"ngspice gave {run.returncode} and printed {sorted(found)}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return {name: float(value) for name, value in found.items()}


def test_expected_margin_is_about_52_degrees():
    # the two poles three decades apart leave about 52 degrees at the crossing near 125 kHz
    assert 51 < expected_margin() < 53


@pytest.mark.parametrize("figure", ["pm_pair_deg", "pm_single_deg", "pm_turned_deg"])
def test_margin_matches_the_loop(printed, figure):
    assert printed[figure] == pytest.approx(expected_margin(), abs=0.5)
