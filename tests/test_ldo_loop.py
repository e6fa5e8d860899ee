# =============================================================================
# test_ldo_loop.py          opened regulator copy and loop reading of ldo_loop
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from conftest import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ldo_loop", ROOT / "benches" / "ldo_loop.py")
ldo_loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ldo_loop)

NETLIST = """* cells
.subckt nartic_bias VRECT PB NB BOK VSS
XM6 NB PB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt nartic_ldo VRECT VREF06 PB NB BOK VDD12 VSS
*.PININFO VRECT:B VREF06:I
XM5 X1 D1 VSS VSS sg13_hv_nmos w=4u l=16u ng=1 m=1
XM6 D2 X1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=4
XM66 D3 X1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1

XC2 VDD12 X1 cap_cmim w=58.4e-6 l=58.4e-6 m=1
.ends
"""
FREQUENCY = np.logspace(1, 8, 281)


def two_pole(second_hz, dc_gain=1e4, first_hz=10.0):
    s = 2j * np.pi * FREQUENCY
    return dc_gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


# -----------------------------------------------------------------------------
# Opened copy
# -----------------------------------------------------------------------------
def test_opened_copy_moves_only_the_gate():
    text = ldo_loop.opened(NETLIST)
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt nartic_ldo_open VRECT VREF06 PB NB BOK VDD12 VSS X1 G2"
    assert lines[-1] == ".ends nartic_ldo_open"
    assert "XM6 D2 G2 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=4" in lines
    assert "XM5 X1 D1 VSS VSS sg13_hv_nmos w=4u l=16u ng=1 m=1" in lines
    assert "XM66 D3 X1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1" in lines
    assert "XC2 VDD12 X1 cap_cmim w=58.4e-6 l=58.4e-6 m=1" in lines
    assert "nartic_bias" not in text


@pytest.mark.parametrize("netlist", [
    NETLIST.replace(".subckt nartic_ldo ", ".subckt nartic_reg "),
    NETLIST.replace("XM6 D2", "XM7 D2"),
    NETLIST.replace("XM66 D3", "XM6 D3"),
    NETLIST.replace("XM6 D2 X1", "XM6 D2 X2"),
    NETLIST.replace("VDD12 VSS\n*.PININFO", "VDD12 VSS X1\n*.PININFO"),
    "",
])
def test_netlist_that_cannot_be_opened_fails(netlist):
    with pytest.raises(ldo_loop.BenchError):
        ldo_loop.opened(netlist)


def test_deck_holds_the_opened_regulator_and_absolute_includes():
    text = ldo_loop.deck(".param vrect=1.5\n", NETLIST)
    assert text.startswith("* ldo_loop\n.param vrect=1.5\n")
    assert ".subckt nartic_ldo_open " in text
    assert f".include {ROOT / 'benches' / 'vref.sp'}" in text
    assert "nartic_ldo_open" in text.split(".ends nartic_ldo_open", 1)[1]


# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------
LOG = """vdd12_v_0ua = 1.19755
start_v_0ua = 2.4E-09
vdd12_v_1ua = 1.19754
start_v_1ua = 2.4E-09
vdd12_v_20ua = 1.19750
start_v_20ua = 2.4E-09
"""


def test_operating_point_is_read_for_every_load():
    points = ldo_loop.operating_point(LOG)
    assert points["20ua"] == pytest.approx((1.1975, 2.4e-9))
    assert set(points) == {"0ua", "1ua", "20ua"}


def test_log_missing_a_load_fails():
    with pytest.raises(ldo_loop.BenchError):
        ldo_loop.operating_point(LOG.replace("vdd12_v_1ua", "vdd12_v_1u"))


@pytest.mark.parametrize("vdd12, start", [(1.13, 0.0), (1.27, 0.0), (1.2, 1.0)])
def test_point_outside_regulation_fails(vdd12, start):
    with pytest.raises(ldo_loop.BenchError):
        ldo_loop.check_point("0ua", vdd12, start, vrect=1.5)


def test_regulating_point_passes():
    ldo_loop.check_point("0ua", 1.197, 2e-9, vrect=1.5)


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------
def write_loops(folder, second_hz):
    for load, second in zip(ldo_loop.LOADS, second_hz):
        gain = two_pole(second)
        write_wrdata(folder / f"loop_{load}", ["frequency", "loop", "loop"],
                     [FREQUENCY, gain.real, gain.imag])


@pytest.mark.parametrize("second_hz, expected", [
    ((100e3, 10e6, 100e6), "0ua"),
    ((100e6, 10e6, 100e3), "20ua"),
])
def test_worst_load_in_either_order(tmp_path, second_hz, expected):
    write_loops(tmp_path, second_hz)
    result = ldo_loop.margins(tmp_path)
    assert ldo_loop.worst(result) == expected

    # a gain of 1e4 with poles at 10 Hz and 100 kHz crosses at 78.6 kHz with 51.8 deg
    crossover, margin = result[expected]
    assert crossover == pytest.approx(78.6e3, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_missing_loop_file_fails(tmp_path):
    write_loops(tmp_path, (1e6, 1e6, 1e6))
    (tmp_path / "loop_1ua").unlink()
    with pytest.raises(OSError):
        ldo_loop.margins(tmp_path)


def test_garbled_loop_file_fails(tmp_path):
    write_loops(tmp_path, (1e6, 1e6, 1e6))
    (tmp_path / "loop_20ua").write_text(" frequency loop loop\n 10 1 0\n 100 one 0\n")
    with pytest.raises(ValueError):
        ldo_loop.margins(tmp_path)
