# =============================================================================
# test_stress.py            device stress over a cell's MOS terminals
# =============================================================================

import numpy as np
import pytest

from measure import stress, wrdata

CELL = """* two devices and a capacitor
.subckt core A B OUT VSS
XM1 A G OUT VSS sg13_hv_nmos w=1u l=0.45u
+ ng=1 m=1
XM2 B B VSS VSS sg13_hv_pmos w=1u l=1u ng=1 m=1
XC1 G VSS cap_cmim w=10e-6 l=10e-6 m=1
.ends
.subckt other A VSS
XM9 A A VSS VSS sg13_hv_nmos w=1u l=1u
.ends
"""

NAMES = ["time", "v(a)", "v(b)", "v(out)", "v(x1.g)"]


def samples(a, b, out, gate):
    time = np.linspace(0, 1e-6, len(a))
    return np.column_stack([time, a, b, out, gate])


def run(data, instances=(("x1", {"a": "a", "b": "b", "out": "out", "vss": "0"}),), start=0.0):
    ports, found = stress.devices(CELL, "core")
    return stress.measure(NAMES, data, ports, found, instances, start)


def test_devices_of_the_cell_only():
    ports, found = stress.devices(CELL, "core")
    assert ports == ["a", "b", "out", "vss"]
    assert [name for name, *_ in found] == ["XM1", "XM2"]
    assert found[0][1:] == ("a", "g", "out")


def test_gate_to_source_is_the_worst():
    # M1: gs = 4 - 1 = 3, gd = 4 - 2 = 2, ds = 1; M2: ds = 0.5
    data = samples([0, 2], [0, 0.5], [0, 1], [0, 4])
    peak, device, pair = run(data)
    assert peak == pytest.approx(3.0)
    assert (device, pair) == ("x1.xm1", "gs")


def test_drain_to_source_either_sign():
    # out above a: |ds| = 3.3 with the source the higher terminal
    data = samples([0, 0], [0, 0], [0, 3.3], [0, 1.0])
    peak, _, pair = run(data)
    assert peak == pytest.approx(3.3)
    assert pair == "ds"


def test_worst_of_two_instances_in_both_orders():
    names = ["time", "v(a)", "v(b)", "v(out)", "v(x1.g)", "v(c)", "v(x2.g)"]
    low = {"a": "a", "b": "b", "out": "out", "vss": "0"}
    high = {"a": "c", "b": "b", "out": "out", "vss": "0"}
    data = np.column_stack([[0, 1e-6], [0, 1], [0, 0], [0, 0], [0, 1], [0, 5], [0, 1]])
    ports, found = stress.devices(CELL, "core")
    first = stress.measure(names, data, ports, found, [("x1", low), ("x2", high)])
    second = stress.measure(names, data, ports, found, [("x2", high), ("x1", low)])
    assert first[0] == second[0] == pytest.approx(5.0)
    assert first[1] == second[1] == "x2.xm1"


def test_start_time_drops_early_samples():
    data = samples([0, 5, 1, 1], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0])
    assert run(data)[0] == pytest.approx(5.0)
    assert run(data, start=0.5e-6)[0] == pytest.approx(1.0)


def test_missing_inner_node_fails():
    names = ["time", "v(a)", "v(b)", "v(out)"]
    data = np.column_stack([[0, 1e-6], [0, 1], [0, 0], [0, 0]])
    ports, found = stress.devices(CELL, "core")
    with pytest.raises(wrdata.WrdataError):
        stress.measure(names, data, ports, found, [("x1", {"a": "a", "b": "b", "out": "out", "vss": "0"})])


def test_unmapped_port_fails():
    data = samples([0, 1], [0, 0], [0, 0], [0, 0])
    with pytest.raises(wrdata.WrdataError):
        run(data, instances=(("x1", {"a": "a", "b": "b"}),))


@pytest.mark.parametrize("text", ["", ".subckt core A\nXM1 A A A sg13_hv_nmos w=1u\n.ends\n",
                                  ".subckt core A VSS\nXM1 A A VSS VSS sg13_hv_nmos w=1u\n",
                                  ".subckt core A VSS\nXC1 A VSS cap_cmim w=1u l=1u\n.ends\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(stress.NetlistError):
        stress.devices(text, "core")


def test_command_line(tmp_path, wrdata_file, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text(CELL)
    path = wrdata_file(NAMES, [[0, 1e-6], [0, 2], [0, 0.5], [0, 1], [0, 4]])
    assert stress.main([path, "--netlist", str(netlist), "--cell", "core",
                        "--instance", "x1:A=a,B=b,OUT=out,VSS=0"]) == 0
    assert "stress_v = 3" in capsys.readouterr().out
    assert stress.main([path, "--netlist", str(netlist), "--cell", "nocell",
                        "--instance", "x1:A=a,B=b,OUT=out,VSS=0"]) == 2


def test_start_from_a_column(tmp_path, wrdata_file, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text(CELL)
    names = NAMES + ["window_start"]
    path = wrdata_file(names, [[0, 0.5e-6, 1e-6], [0, 5, 1], [0, 0, 0], [0, 0, 0], [0, 0, 0],
                               [0.6e-6, 0.6e-6, 0.6e-6]])
    assert stress.main([path, "--netlist", str(netlist), "--cell", "core", "--start-from", "window_start",
                        "--instance", "x1:A=a,B=b,OUT=out,VSS=0"]) == 0
    assert "stress_v = 1" in capsys.readouterr().out
