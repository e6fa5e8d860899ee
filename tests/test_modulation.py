# =============================================================================
# test_modulation.py        modulation depth and CLK edges under modulation
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import figures
from measure import modulation

ROOT = Path(__file__).resolve().parents[1]
CARRIER = 13.56e6
PERIOD = 1 / CARRIER
SUBCARRIER = 32 * PERIOD
STEP = 1e-9
START = 2e-6
NAMES = ["time", "v(clk)", "v(txd)", "ireader"]


def record(on_amplitude=0.030, off_amplitude=0.032, periods=4, drop=None, clock_period=PERIOD):
    """TXD at the subcarrier from START; the reader current steps between
    its two amplitudes at each TXD edge, and CLK rises once a clock period."""
    time = np.arange(0, START + periods * SUBCARRIER + 0.5e-6, STEP)
    after = time >= START
    txd = np.where(after & (np.mod(time - START, SUBCARRIER) < SUBCARRIER / 2), 1.2, 0.0)
    amplitude = np.where(txd > 0.6, on_amplitude, off_amplitude)
    current = amplitude * np.sin(2 * np.pi * CARRIER * time + 0.3) + 1e-3

    phase = np.mod(time - 5e-9, clock_period)
    clk = np.where(phase < clock_period / 2, 1.2, 0.0)
    if drop is not None:
        clk[(time > drop - 0.2 * PERIOD) & (time < drop + PERIOD)] = 0.0
    return time, clk, txd, current


def run(columns, **options):
    return modulation.measure(NAMES, np.column_stack(columns), CARRIER, START, **options)


# -----------------------------------------------------------------------------
# Depth
# -----------------------------------------------------------------------------
def test_depth_of_known_amplitudes():
    result = run(record(0.030, 0.032))
    assert result["reader_on_ma"] == pytest.approx(30.0, rel=1e-4)
    assert result["reader_off_ma"] == pytest.approx(32.0, rel=1e-4)
    assert result["depth_pct"] == pytest.approx(100 * 2 / 62, rel=1e-3)
    # the last low half has no closing edge and is left out
    assert result["halves"] == 7


def test_factor_of_two():
    result = run(record(0.010, 0.020))
    assert result["depth_pct"] == pytest.approx(100 / 3, rel=1e-3)


def test_states_are_not_swapped():
    result = run(record(0.040, 0.020))
    assert result["reader_on_ma"] == pytest.approx(40.0, rel=1e-4)
    assert result["reader_off_ma"] == pytest.approx(20.0, rel=1e-4)
    assert result["depth_pct"] == pytest.approx(100 / 3, rel=1e-3)


def test_no_modulation_reads_zero_depth():
    assert run(record(0.5, 0.5))["depth_pct"] == pytest.approx(0, abs=1e-6)


def test_settling_part_is_left_out():
    # a 4 us wrong amplitude at the start of every half-period is skipped
    time, clk, txd, current = record(0.030, 0.032)
    early = np.mod(time - START, SUBCARRIER / 2) < 0.3 * SUBCARRIER / 2
    current = np.where(early & (time >= START), 3 * current, current)
    result = run((time, clk, txd, current))
    assert result["depth_pct"] == pytest.approx(100 * 2 / 62, rel=1e-3)


# -----------------------------------------------------------------------------
# CLK edges
# -----------------------------------------------------------------------------
def test_regular_clock_has_no_faults():
    result = run(record())
    assert result["clk_missing"] == 0 and result["clk_extra"] == 0
    assert result["clk_gap_max_cycles"] == pytest.approx(1.0, abs=0.01)


def test_missing_edge_is_counted():
    result = run(record(drop=START + 40.5 * PERIOD))
    assert result["clk_missing"] == 1
    assert result["clk_extra"] == 0
    assert result["clk_gap_max_cycles"] == pytest.approx(2.0, abs=0.01)


def test_half_rate_clock_misses_every_other_cycle():
    time, clk, txd, current = record(clock_period=2 * PERIOD)
    result = run((time, clk, txd, current))
    cycles = (time[-1] - START) / PERIOD
    assert abs(result["clk_missing"] - cycles / 2) <= 1.5


def test_double_rate_clock_counts_extra_edges():
    time, clk, txd, current = record(clock_period=PERIOD / 2)
    result = run((time, clk, txd, current))
    cycles = (time[-1] - START) / PERIOD
    assert result["clk_missing"] == 0
    assert abs(result["clk_extra"] - cycles) <= 2


def test_stopped_clock_fails():
    time, clk, txd, current = record()
    clk[time > START + 10 * PERIOD] = 0.0
    result = run((time, clk, txd, current))
    assert result["clk_missing"] > 100
    assert result["clk_gap_max_cycles"] > 100


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------
def test_txd_that_never_toggles_fails():
    time, clk, txd, current = record()
    with pytest.raises(ValueError):
        run((time, clk, np.zeros_like(txd), current))


def test_window_outside_record_fails():
    with pytest.raises(ValueError):
        modulation.measure(NAMES, np.column_stack(record()), CARRIER, 1.0)


def test_command_prints_figures(wrdata_file):
    path = wrdata_file(NAMES, record(0.030, 0.032))
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "modulation.py"), path,
                           "--carrier-hz", str(CARRIER), "--start-us", str(START * 1e6)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["clk_missing"] == 0
    assert result["depth_pct"] == pytest.approx(100 * 2 / 62, rel=1e-3)


@pytest.mark.parametrize("content", [
    "",
    " 1.0 2.0 3.0 4.0\n",
    " time v(clk) v(txd) ireader\n 0 1.2 0\n",
    " time v(clk) v(txd) ireader\n 0 1.2 0 nan\n 1e-9 0 0 0\n",
    " time v(clk) v(txd)\n 0 1.2 0\n 1e-9 0 0\n",
])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "modulation.dat"
    path.write_text(content)
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "modulation.py"), str(path),
                           "--carrier-hz", str(CARRIER), "--start-us", "0"],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "modulation.py"),
                           str(tmp_path / "none.dat"), "--carrier-hz", str(CARRIER), "--start-us", "0"],
                          capture_output=True, text=True)
    assert done.returncode != 0
