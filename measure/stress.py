#!/usr/bin/env python3
# =============================================================================
# stress.py                 largest terminal voltage over a cell's MOS devices
# =============================================================================

import argparse
import sys

import numpy as np

try:
    from measure import wrdata
except ImportError:
    import wrdata


MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
GROUND = ("0", "gnd")


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def devices(text, cell):
    """Ports and (name, drain, gate, source) of every MOS in subcircuit cell."""
    ports = None
    found = []
    closed = False
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if ports is not None:
                raise NetlistError(f"subcircuit {cell} is defined twice")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if ports is None or closed:
            continue
        if keyword == ".ends":
            closed = True
            continue
        if words[0][0] not in "xXmM":
            continue
        models = [i for i, word in enumerate(words) if word.lower() in MOS_MODELS]
        if not models:
            continue
        if models[0] != 5:
            raise NetlistError(f"MOS line without four nodes: {line}")
        drain, gate, source = (word.lower() for word in words[1:4])
        found.append((words[0], drain, gate, source))
    if ports is None:
        raise NetlistError(f"no subcircuit {cell}")
    if not closed:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    if not found:
        raise NetlistError(f"subcircuit {cell} holds no MOS device")
    return ports, found


def parse_instance(text):
    """PREFIX:PORT=NET,... as used on the command line."""
    try:
        prefix, mapping = text.split(":", 1)
        nets = dict(item.split("=", 1) for item in mapping.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"instance {text!r} is not PREFIX:PORT=NET,...") from None
    if not prefix:
        raise argparse.ArgumentTypeError(f"instance {text!r} has no prefix")
    return prefix.lower(), {port.lower(): net.lower() for port, net in nets.items()}


def node_voltage(names, data, prefix, ports, nets, node):
    if node in ports:
        if node not in nets:
            raise wrdata.WrdataError(f"port {node} of {prefix} has no net")
        net = nets[node]
        if net in GROUND:
            return np.zeros(data.shape[0])
        return wrdata.column(names, data, net)
    if node in GROUND:
        return np.zeros(data.shape[0])
    return wrdata.column(names, data, f"{prefix}.{node}")


def measure(names, data, ports, found, instances, start=0.0):
    """Largest |Vgs|, |Vgd| or |Vds| of any device of any instance from start on."""
    time = wrdata.column(names, data, "time")
    keep = time >= start
    if not np.any(keep):
        raise wrdata.WrdataError("no sample after the start time")
    worst = (-1.0, None, None)
    for prefix, nets in instances:
        cache = {}

        def voltage(node):
            if node not in cache:
                cache[node] = node_voltage(names, data, prefix, ports, nets, node)[keep]
            return cache[node]

        for name, drain, gate, source in found:
            for label, a, b in (("gs", gate, source), ("gd", gate, drain), ("ds", drain, source)):
                if a == b:
                    continue
                peak = float(np.max(np.abs(voltage(a) - voltage(b))))
                if peak > worst[0]:
                    worst = (peak, f"{prefix}.{name.lower()}", label)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest |Vgs|, |Vgd|, |Vds| of a cell's MOS devices.")
    parser.add_argument("file", help="wrdata file with time, the instances' inner nodes and their port nets")
    parser.add_argument("--netlist", required=True, help="SPICE file holding the cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--instance", type=parse_instance, action="append", required=True,
                        metavar="PREFIX:PORT=NET,...", help="hierarchical prefix and port nets, once an instance")
    parser.add_argument("--start-us", type=float, default=0.0)
    parser.add_argument("--start-from", metavar="COLUMN",
                        help="take the start time from the first sample of this column instead")
    parser.add_argument("--name", default="stress_v", help="figure name to print")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            ports, found = devices(handle.read(), args.cell)
        names, data = wrdata.read(args.file)
        start = args.start_us * 1e-6
        if args.start_from is not None:
            start = float(wrdata.column(names, data, args.start_from)[0])
        peak, device, pair = measure(names, data, ports, found, args.instance, start)
    except (OSError, ValueError) as error:
        print(f"stress.py: {error}", file=sys.stderr)
        return 2

    print(f"{args.name} = {peak:.6g}")
    print(f"worst device of {args.name}: {device} ({pair})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
