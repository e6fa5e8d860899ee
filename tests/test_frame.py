# =============================================================================
# test_frame.py             ready time and fault count of a frame
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import figures
from measure import frame

ROOT = Path(__file__).resolve().parents[1]
CARRIER = 13.56e6
PERIOD = 1 / CARRIER
STEP = 2e-9
PAUSES = [(30e-6, 39.44e-6), (45e-6, 54.44e-6)]
NAMES = ["time", "v(clk)", "v(dout)", "v(rstn)", "v(caldone)", "v(vdd12)", "v(xdut.vrect)"]


def ramp(time, start, level=1.2, width=5e-9):
    return level * np.clip((time - start) / width, 0, 1)


def pulse(time, start, stop, level=1.2):
    return ramp(time, start, level) - ramp(time, stop, level)


def good_frame(rstn_at=10e-6, caldone_at=21e-6):
    """A clean frame: carrier from 1 us, clock from 3 us, DOUT high from
    4 us and following both pauses 2 us late."""
    time = np.arange(0, 60e-6, STEP)
    phase = np.mod(time - 3e-6, PERIOD)
    clk = np.where((time >= 3e-6) & (phase < PERIOD / 2), 1.2, 0.0)
    dout = ramp(time, 4e-6)
    for start, end in PAUSES:
        dout = dout - pulse(time, start + 2e-6, end + 2e-6)
    signals = {
        "time": time,
        "clk": clk,
        "dout": dout,
        "rstn": ramp(time, rstn_at),
        "caldone": ramp(time, caldone_at),
        "vdd12": 1.2 * np.clip((time - 1e-6) / 4e-6, 0, 1),
        "vrect": np.full_like(time, 2.0),
    }
    return signals


def run(signals, pauses=PAUSES):
    columns = [signals[name] for name in ("time", "clk", "dout", "rstn", "caldone", "vdd12", "vrect")]
    return frame.measure(NAMES, np.column_stack(columns), CARRIER, pauses, onset=1e-6)


# -----------------------------------------------------------------------------
# Normal frame
# -----------------------------------------------------------------------------
def test_clean_frame():
    result = run(good_frame())
    assert result["faults"] == 0
    assert result["ready_us"] == pytest.approx(20.0, abs=0.01)
    assert result["vdd12_peak_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("rstn_at, caldone_at", [(10e-6, 21e-6), (21e-6, 10e-6)])
def test_ready_waits_for_the_later_signal(rstn_at, caldone_at):
    result = run(good_frame(rstn_at, caldone_at))
    assert result["ready_us"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.23, 1.25), (1.25, 1.23)])
def test_peak_is_the_higher_bump_in_either_order(first, second):
    signals = good_frame()
    signals["vdd12"] = signals["vdd12"] + pulse(signals["time"], 6e-6, 6.5e-6, first - 1.2)
    signals["vdd12"] = signals["vdd12"] + pulse(signals["time"], 50e-6, 50.5e-6, second - 1.2)
    result = run(signals)
    assert result["vdd12_peak_v"] == pytest.approx(1.25, abs=1e-9)
    # the late bump stays inside 1.14 to 1.26 V, the early one is before ready
    assert result["faults"] == 0


# -----------------------------------------------------------------------------
# Faults
# -----------------------------------------------------------------------------
def test_reset_and_caldone_drops_after_ready():
    signals = good_frame()
    signals["rstn"] = signals["rstn"] - pulse(signals["time"], 50e-6, 51e-6)
    result = run(signals)
    assert result["reset_faults"] == 1
    signals["caldone"] = signals["caldone"] - pulse(signals["time"], 25e-6, 26e-6)
    assert run(signals)["reset_faults"] == 2


def test_rail_excursions_after_ready():
    signals = good_frame()
    time = signals["time"]
    signals["vdd12"] = signals["vdd12"] - pulse(time, 35e-6, 36e-6, 0.1) + pulse(time, 40e-6, 41e-6, 0.1)
    result = run(signals)
    assert result["rail_faults"] == 2
    assert result["faults"] == 2
    assert result["vdd12_peak_v"] == pytest.approx(1.3)


def test_clock_gap_and_glitch():
    signals = good_frame()
    time = signals["time"]
    # one high pulse near 25 us is lost
    gap_at = 3e-6 + (np.floor(22e-6 / PERIOD) - 0.25) * PERIOD
    gap = (time > gap_at) & (time < gap_at + PERIOD)
    signals["clk"][gap] = 0.0
    # a 6 ns pulse in the low half of a clock cycle near 40 us
    glitch_at = 3e-6 + (np.floor(37e-6 / PERIOD) + 0.7) * PERIOD
    signals["clk"][(time > glitch_at) & (time < glitch_at + 6e-9)] = 1.2
    result = run(signals)
    assert result["clock_faults"] == 2


def test_half_rate_clock_is_counted_every_other_cycle():
    signals = good_frame()
    time = signals["time"]
    phase = np.mod(time - 3e-6, 2 * PERIOD)
    signals["clk"] = np.where((time >= 3e-6) & (phase < PERIOD), 1.2, 0.0)
    cycles = (60e-6 - 21e-6) / PERIOD
    assert run(signals)["clock_faults"] == pytest.approx(cycles / 2, abs=2)


def test_late_data_edge_is_missing_and_extra():
    signals = good_frame()
    time = signals["time"]
    # the first pause's falling edge comes 5 us after the pause start
    signals["dout"] = signals["dout"] + pulse(time, 32e-6, 35e-6)
    result = run(signals)
    assert result["data_missing"] == 1
    assert result["data_extra"] == 1
    assert result["edge_errors"] == 2
    assert result["faults"] == 2


def test_unmoved_dout_misses_every_edge():
    signals = good_frame()
    signals["dout"] = ramp(signals["time"], 4e-6)
    result = run(signals)
    assert result["data_missing"] == 4
    assert result["data_extra"] == 0
    assert result["edge_errors"] == 4


def test_inverted_dout_is_caught():
    signals = good_frame()
    time = signals["time"]
    signals["dout"] = 1.2 - signals["dout"]
    signals["dout"][time < 4e-6] = 0.0
    result = run(signals)
    assert result["data_missing"] == 4
    assert result["faults"] >= 4


def test_glitch_at_caldone_counts_two_extra_edges():
    signals = good_frame()
    signals["dout"] = signals["dout"] - pulse(signals["time"], 21e-6, 21.1e-6)
    result = run(signals)
    assert result["data_extra"] == 2
    assert result["faults"] == 2


def test_dout_before_calibration_is_ignored():
    signals = good_frame()
    signals["dout"] = signals["dout"] - pulse(signals["time"], 6e-6, 7e-6)
    assert run(signals)["faults"] == 0


def test_never_ready_is_a_fault():
    signals = good_frame(caldone_at=70e-6)
    result = run(signals)
    assert result["ready_us"] == pytest.approx((60e-6 - STEP - 1e-6) * 1e6, abs=0.01)
    assert result["faults"] >= 1


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def command(path, *extra):
    arguments = [sys.executable, str(ROOT / "measure" / "frame.py"), path, "--carrier-hz", str(CARRIER),
                 "--pause", "30:39.44", "--pause", "45:54.44", "--onset-us", "1", *extra]
    return subprocess.run(arguments, capture_output=True, text=True)


def write_frame(wrdata_file, signals, names=NAMES):
    columns = [signals[name] for name in ("time", "clk", "dout", "rstn", "caldone", "vdd12", "vrect")]
    return wrdata_file(names, columns)


def test_command_prints_figures(wrdata_file):
    done = command(write_frame(wrdata_file, good_frame()))
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["faults"] == 0
    assert result["ready_us"] == pytest.approx(20.0, abs=0.01)
    assert result["vdd12_peak_v"] == pytest.approx(1.2)


def test_missing_column_fails(wrdata_file):
    names = list(NAMES)
    names[4] = "v(cal)"
    done = command(write_frame(wrdata_file, good_frame(), names))
    assert done.returncode != 0
    assert "caldone" in done.stderr


def test_missing_file_fails(tmp_path):
    assert command(str(tmp_path / "absent.dat")).returncode != 0


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1.0 2.0\n 1.0 1.0 2.0\n",
    " time v(clk) v(dout) v(rstn) v(caldone) v(vdd12)\n 0 0 0 0 0 0\n 1e-9 0 0 0 0\n",
    " time v(clk) v(dout) v(rstn) v(caldone) v(vdd12)\n 0 0 0 0 0 0\n 1e-9 0 zero 0 0 0\n",
    " time v(clk) v(dout) v(rstn) v(caldone) v(vdd12)\n 0 0 0 0 0 0\n 1e-9 0 nan 0 0 0\n",
    " time v(clk) v(dout) v(rstn) v(caldone) v(vdd12)\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    done = command(str(path))
    assert done.returncode != 0
    assert done.stdout == ""


def test_backwards_pause_fails(wrdata_file):
    done = command(write_frame(wrdata_file, good_frame()), "--pause", "60:50")
    assert done.returncode != 0
