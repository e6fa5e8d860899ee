# =============================================================================
# test_pause.py             comparator dip and limiter hold in pauses
# =============================================================================

import math

import numpy as np
import pytest

from measure import pause, wrdata

STEP = 5e-9
PAUSES = [(10e-6, 19.44e-6), (28.88e-6, 38.32e-6)]
NAMES = ["time", "v(x.a)", "v(x.b)", "v(vrect)", "v(x.pd)"]
THERMAL_27 = 8.617333e-5 * 300.15


def record(lead=0.06, trail=0.05, drive_step=0.0, second_lead=None):
    """A - B dips by lead after each pause start and rises by trail after
    each end; the drive (vrect - pd) steps by drive_step inside the second pause."""
    time = np.arange(0, 48e-6, STEP)
    diff = np.zeros_like(time)
    for index, (start, end) in enumerate(PAUSES):
        depth = lead if (second_lead is None or index == 0) else second_lead
        diff -= depth * ((time > start + 1e-6) & (time < start + 3e-6))
        diff += trail * ((time > end + 1e-6) & (time < end + 3e-6))
    a = 1.0 + diff / 2
    b = 1.0 - diff / 2
    vrect = np.full_like(time, 3.0)
    drive = np.full_like(time, 0.8)
    start, end = PAUSES[1]
    drive += drive_step * ((time > start + 2e-6) & (time < end))
    return np.column_stack([time, a, b, vrect, vrect - drive])


def run(data, **keys):
    return pause.measure(NAMES, data, PAUSES, 27.0, drive_net="pd", supply_net="vrect", **keys)


def test_dips_of_both_edges():
    result = run(record(lead=0.06, trail=0.05))
    assert result["dip_lead_min_mv"] == pytest.approx(60, abs=0.5)
    assert result["dip_trail_min_mv"] == pytest.approx(50, abs=0.5)
    assert result["dip_min_mv"] == pytest.approx(50, abs=0.5)


def test_smallest_dip_in_either_pause_order():
    shallow_second = run(record(lead=0.06, second_lead=0.03))
    shallow_first = run(record(lead=0.03, second_lead=0.06))
    assert shallow_second["dip_lead_min_mv"] == pytest.approx(30, abs=0.5)
    assert shallow_first["dip_lead_min_mv"] == pytest.approx(30, abs=0.5)


def test_wrong_sign_is_no_dip():
    result = run(record(lead=-0.02))
    assert result["dip_lead_min_mv"] <= 0


def test_held_drive_reads_zero():
    assert run(record())["drive_change_pct"] == pytest.approx(0, abs=1e-6)


def test_drive_step_of_one_millivolt():
    expected = 100 * (math.exp(1e-3 / THERMAL_27) - 1)
    assert run(record(drive_step=1e-3))["drive_change_pct"] == pytest.approx(expected, rel=0.02)
    assert run(record(drive_step=-1e-3))["drive_change_pct"] == pytest.approx(expected, rel=0.02)
    assert run(record(drive_step=2e-3))["drive_change_pct"] > 1.9 * expected


def test_limiter_off_counts_as_no_change():
    data = record(drive_step=5e-3)
    data[:, 4] = data[:, 3] - (data[:, 3] - data[:, 4]) * 0.25
    result = run(data)
    assert result["limiter_on"] == 0
    assert result["drive_change_pct"] == 0


def test_pause_outside_the_record_fails():
    with pytest.raises(ValueError):
        pause.measure(NAMES, record(), [(40e-6, 49.44e-6)], 27.0)


def test_missing_column_fails():
    with pytest.raises(wrdata.WrdataError):
        pause.measure(NAMES[:3] + ["v(vrect)"], record()[:, :4], PAUSES, 27.0, drive_net="pd", supply_net="vrect")


def test_command_line(wrdata_file, capsys):
    data = record()
    path = wrdata_file(NAMES, [data[:, i] for i in range(data.shape[1])])
    args = [path, "--temp-c", "27", "--drive", "pd", "--supply", "vrect"]
    for start, end in PAUSES:
        args += ["--pause", f"{start * 1e6}:{end * 1e6}"]
    assert pause.main(args) == 0
    assert "dip_min_mv = 50" in capsys.readouterr().out
    assert pause.main([str(path) + ".missing", "--temp-c", "27", "--pause", "10:19.44"]) == 2


def test_garbled_pause_argument_fails():
    with pytest.raises(SystemExit):
        pause.main(["x.dat", "--temp-c", "27", "--pause", "ten"])
