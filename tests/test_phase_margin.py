# =============================================================================
# test_phase_margin.py      crossover and phase margin of a loop gain
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import figures
from measure import phase_margin

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(0, 8, 401)


def two_pole(frequency, dc_gain=1000.0, first=100.0, second=100e3):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_two_pole(dc_gain=1000.0, first=100.0, second=100e3):
    magnitude = lambda f: abs(two_pole(np.array([f]), dc_gain, first, second)[0]) - 1.0
    crossover = brentq(magnitude, 1.0, 1e8)
    margin = 180.0 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    return crossover, margin


def command(path, *extra):
    arguments = [sys.executable, str(ROOT / "measure" / "phase_margin.py"), path, *extra]
    return subprocess.run(arguments, capture_output=True, text=True)


# -----------------------------------------------------------------------------
# Known loops
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("second", [100e3, 1e6])
def test_two_pole_loop(second):
    crossover, margin = exact_two_pole(second=second)
    found = phase_margin.margins(FREQUENCY, two_pole(FREQUENCY, second=second))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(crossover, rel=0.01)
    assert found[0][1] == pytest.approx(margin, abs=0.5)


def test_three_pole_loop_with_negative_margin():
    gain = two_pole(FREQUENCY, 1000.0, 1e3, 100e3) / (1 + 1j * FREQUENCY / 200e3)
    (crossover, margin), = phase_margin.margins(FREQUENCY, gain)
    assert margin < 0
    assert 200e3 < crossover < 1e6


def test_inverted_return_ratio_is_refused():
    with pytest.raises(ValueError):
        phase_margin.margins(FREQUENCY, -two_pole(FREQUENCY))


def test_loop_below_unity_is_refused():
    with pytest.raises(ValueError):
        phase_margin.margins(FREQUENCY, two_pole(FREQUENCY) / 1e4)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def test_complex_vector_file(wrdata_file):
    gain = two_pole(FREQUENCY)
    path = wrdata_file(["frequency", "v(loop)", "v(loop)"], [FREQUENCY, gain.real, gain.imag])
    done = command(path)
    assert done.returncode == 0, done.stderr
    crossover, margin = exact_two_pole()
    result = figures(done.stdout)
    assert result["crossover_khz"] == pytest.approx(crossover / 1e3, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_decibel_and_radian_columns(wrdata_file):
    gain = two_pole(FREQUENCY, second=1e6)
    path = wrdata_file(["frequency", "vdb(loop)", "vp(loop)"],
                       [FREQUENCY, 20 * np.log10(np.abs(gain)), np.angle(gain)])
    done = command(path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["phase_margin_deg"] == pytest.approx(exact_two_pole(second=1e6)[1], abs=0.5)


def conditional(first_margin, second_margin):
    """Loop gain that crosses 0 dB downwards twice, near 1 kHz and 100 kHz."""
    level = np.interp(np.log10(FREQUENCY), [0, 2.5, 3.5, 4.5, 5.5, 8], [40, 10, -10, 10, -10, -60])
    phase = np.interp(np.log10(FREQUENCY), [0, 2.5, 3.5, 4.5, 5.5, 8],
                      [0, first_margin - 180, first_margin - 180, second_margin - 180,
                       second_margin - 180, -200])
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(30.0, 60.0), (60.0, 30.0)])
def test_worst_crossing_is_reported_in_either_order(wrdata_file, first, second):
    gain = conditional(first, second)
    assert len(phase_margin.margins(FREQUENCY, gain)) == 2
    path = wrdata_file(["frequency", "v(loop)", "v(loop)"], [FREQUENCY, gain.real, gain.imag])
    done = command(path, "--prefix", "zero_load_")
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["zero_load_phase_margin_deg"] == pytest.approx(30.0, abs=0.5)
    expected_khz = 1.0 if first < second else 100.0
    assert result["zero_load_crossover_khz"] == pytest.approx(expected_khz, rel=0.05)


@pytest.mark.parametrize("text", [
    "",
    " frequency v(loop) v(loop)\n",
    " frequency v(loop) v(loop)\n 1 1\n",
    " frequency v(loop) v(loop)\n 1 10 0\n 10 ten 0\n",
    " frequency v(a) v(b)\n 1 10 0\n 10 0.1 0\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    done = command(str(path))
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_file_fails(tmp_path):
    assert command(str(tmp_path / "absent.dat")).returncode != 0
