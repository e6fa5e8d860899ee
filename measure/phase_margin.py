#!/usr/bin/env python3
# =============================================================================
# phase_margin.py           crossover and phase margin of a loop gain
# =============================================================================

import argparse
import sys

import numpy as np

try:
    from measure import wrdata
except ImportError:
    import wrdata


def loop_gain(names, data, vector=None):
    """Frequency and complex loop gain from a wrdata file of an .ac run.

    The loop gain is either a complex vector (two columns of one name) or a
    pair of columns in dB and in radians, as vdb() and vp() write them.
    """
    frequency = wrdata.column(names, data, "frequency")
    columns = [i for i in range(len(names)) if names[i] != "frequency"]

    pairs = [i for i in columns if i + 1 < len(names) and names[i + 1] == names[i]]
    if vector is not None:
        pairs = [i for i in pairs if wrdata.base_name(names[i]) == vector.lower()]
    if len(pairs) == 1:
        i = pairs[0]
        return frequency, data[:, i] + 1j * data[:, i + 1]

    decibel = [i for i in columns if names[i].startswith(("vdb(", "db("))]
    phase = [i for i in columns if names[i].startswith(("vp(", "ph(", "cph("))]
    if not pairs and len(decibel) == 1 and len(phase) == 1:
        magnitude = 10.0 ** (data[:, decibel[0]] / 20.0)
        return frequency, magnitude * np.exp(1j * data[:, phase[0]])

    raise ValueError("expected one complex vector, or one dB and one phase column, "
                     f"among {' '.join(names)}")


def margins(frequency, gain):
    """Crossover frequencies and phase margins at every downward 0 dB crossing.

    The loop gain is taken with its sign for negative feedback, so its phase
    starts near 0 degrees. The phase is unwrapped from the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise strictly over at least two points")
    if np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise ValueError("loop gain holds zero or non-finite points")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 135:
        raise ValueError(f"loop gain starts at {phase[0]:.0f} degrees: "
                         "the return ratio is probably taken with the wrong sign")

    level = 20.0 * np.log10(np.abs(gain))
    down = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if not down.size:
        raise ValueError("the loop gain never crosses 0 dB going down")

    crossings = []
    for i in down:
        # interpolate on a logarithmic frequency axis
        fraction = level[i] / (level[i] - level[i + 1])
        log_f = np.log10(frequency[i]) + fraction * np.log10(frequency[i + 1] / frequency[i])
        phase_at = phase[i] + fraction * (phase[i + 1] - phase[i])
        crossings.append((10.0 ** log_f, 180.0 + phase_at))
    return crossings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Crossover and phase margin of a loop gain.")
    parser.add_argument("file", help="wrdata file of an .ac run")
    parser.add_argument("--vector", help="name of the complex loop gain vector, if several")
    parser.add_argument("--prefix", default="", help="prefix of the printed figure names")
    args = parser.parse_args(argv)

    try:
        names, data = wrdata.read(args.file)
        frequency, gain = loop_gain(names, data, args.vector)
        crossings = margins(frequency, gain)
    except (OSError, ValueError) as error:
        print(f"phase_margin.py: {error}", file=sys.stderr)
        return 2

    # the worst crossing decides a conditionally stable loop
    crossover, margin = min(crossings, key=lambda crossing: crossing[1])
    print(f"{args.prefix}crossover_khz = {crossover / 1e3:.6g}")
    print(f"{args.prefix}phase_margin_deg = {margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
