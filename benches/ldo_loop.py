#!/usr/bin/env python3
# =============================================================================
# ldo_loop.py               regulator loop opened at the second stage's input
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import phase_margin, wrdata  # noqa: E402

DECK      = ROOT / "benches" / "ldo_loop.sp"
LOADS     = ("0ua", "1ua", "20ua")
RAIL_MIN  = 1.14
RAIL_MAX  = 1.26
ERRORS    = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                       r"interrupted due to error|no such command|unable to open", re.I | re.M)


class BenchError(Exception):
    pass


def opened(netlist, cell="nartic_ldo", device="XM6", net="X1", port="G2"):
    """A copy of cell, named CELL_open, whose device has its gate on port of
    its own, with net brought out as a port beside it."""
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*?)\n(.*?)^\.ends\b[^\n]*", netlist, re.S | re.M | re.I)
    if not found:
        raise BenchError(f"no .subckt {cell} in the netlist")
    ports, body = found.group(1).split(), found.group(2)
    if net.upper() in map(str.upper, ports) or port.upper() in map(str.upper, ports):
        raise BenchError(f"{cell} already has a port {net} or {port}")

    lines = body.split("\n")
    hits = [i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0].upper() == device.upper()]
    if len(hits) != 1:
        raise BenchError(f"{cell} holds {len(hits)} devices named {device}, not one")
    words = lines[hits[0]].split()
    if len(words) < 5 or words[2].upper() != net.upper():
        raise BenchError(f"the gate of {device} is not on {net}: {lines[hits[0]]}")
    words[2] = port
    lines[hits[0]] = " ".join(words)

    return (f".subckt {cell}_open {' '.join(ports)} {net} {port}\n"
            + "\n".join(lines) + f".ends {cell}_open\n")


def deck(header, netlist, title="ldo_loop"):
    """The whole deck: header, cells, the opened regulator and the bench, with
    the bench's own includes made absolute, since it runs in the run's folder."""
    body = DECK.read_text().split("\n", 1)[1]
    body = re.sub(r"^\.include\s+(\S+)", lambda found: f".include {(DECK.parent / found.group(1)).resolve()}",
                  body, flags=re.M | re.I)
    return f"* {title}\n{header}\n{netlist}\n{opened(netlist)}\n{body}"


def operating_point(log):
    """VDD12 and START of each load's operating point, as the deck printed them."""
    points = {}
    for load in LOADS:
        values = []
        for name in (f"vdd12_v_{load}", f"start_v_{load}"):
            match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
            if not match:
                raise BenchError(f"the log gives no {name}")
            values.append(float(match.group(1)))
        points[load] = tuple(values)
    return points


def check_point(load, vdd12, start, vrect):
    """The loop is only read where the regulator regulates with its start mode off."""
    if not RAIL_MIN <= vdd12 <= RAIL_MAX:
        raise BenchError(f"{load}: VDD12 is {vdd12:.4f} V at the operating point, outside the regulated band")
    if start > vrect / 2:
        raise BenchError(f"{load}: START is high ({start:.3f} V) at the operating point")


def margins(folder):
    """Crossover and the worst margin over every 0 dB crossing of each load's loop."""
    result = {}
    for load in LOADS:
        names, data = wrdata.read(os.path.join(folder, f"loop_{load}"))
        frequency, gain = phase_margin.loop_gain(names, data, "loop")
        result[load] = min(phase_margin.margins(frequency, gain), key=lambda crossing: crossing[1])
    return result


def worst(result):
    """The load with the smallest phase margin."""
    return min(result, key=lambda load: result[load][1])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vrect = float(os.environ["SIGNOFF_VRECT"])
    except (KeyError, OSError, ValueError) as error:
        print(f"ldo_loop.py: needs the run's header, netlist, folder and rail: {error}", file=sys.stderr)
        return 2

    try:
        (folder / "run.sp").write_text(deck(header, netlist) + "\n.end\n")
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        text = (folder / "run.log").read_text()
        if done.returncode != 0 or ERRORS.search(text):
            found = ERRORS.search(text)
            raise BenchError(f"ngspice failed ({found.group(0).strip() if found else f'exit {done.returncode}'}), "
                             f"see {folder / 'run.log'}")
        points = operating_point(text)
        for load, (vdd12, start) in points.items():
            check_point(load, vdd12, start, vrect)
        result = margins(folder)
    except (BenchError, OSError, ValueError) as error:
        print(f"ldo_loop.py: {error}", file=sys.stderr)
        return 1

    for load in LOADS:
        crossover, margin = result[load]
        print(f"vdd12_v_{load} = {points[load][0]:.6g}")
        print(f"crossover_khz_{load} = {crossover / 1e3:.6g}")
        print(f"phase_margin_deg_{load} = {margin:.6g}")
    load = worst(result)
    print(f"crossover_khz = {result[load][0] / 1e3:.6g}")
    print(f"phase_margin_deg = {result[load][1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
