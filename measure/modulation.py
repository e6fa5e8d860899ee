#!/usr/bin/env python3
# =============================================================================
# modulation.py             load modulation depth and CLK edges
# =============================================================================

import argparse
import sys

import numpy as np

try:
    from measure import edges, wrdata
except ImportError:
    import edges
    import wrdata


LOGIC_LOW  = 0.4
LOGIC_HIGH = 0.8


def carrier_amplitude(time, value, start, stop, carrier_hz):
    """Peak amplitude of the carrier component from start to stop.

    Fits an offset, a cosine and a sine at the carrier by least squares, so
    the samples need not be uniform and the window need not hold whole
    cycles.
    """
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"fewer than 8 samples from {start:.4g} to {stop:.4g} s")
    phase = 2 * np.pi * carrier_hz * time[inside]
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, value[inside], rcond=None)
    return float(np.hypot(coefficients[1], coefficients[2]))


def txd_halves(time, txd, start, stop, low=LOGIC_LOW, high=LOGIC_HIGH):
    """Whole TXD half-periods inside start to stop, as (begin, end, state)."""
    rising, falling = edges.edges(time, txd, low, high)
    marks = np.sort(np.concatenate([rising, falling]))
    marks = marks[(marks >= start) & (marks <= stop)]
    state = edges.logic_state(time, txd, low, high)

    halves = []
    for begin, end in zip(marks[:-1], marks[1:]):
        middle = np.searchsorted(time, 0.5 * (begin + end))
        halves.append((begin, end, int(state[min(middle, time.size - 1)])))
    return halves


def clock_faults(time, clk, start, stop, carrier_hz, low=LOGIC_LOW, high=LOGIC_HIGH):
    """Carrier cycles without a rising CLK edge, extra rising edges, and the
    longest gap between rising edges in carrier periods."""
    period = 1.0 / carrier_hz
    rising, _ = edges.edges(time, clk, low, high)
    counts = edges.edges_per_cycle(rising, start, stop, period)
    if not counts.size:
        raise ValueError("the window holds no whole carrier cycle")
    missing = int(np.count_nonzero(counts == 0))
    extra = int(np.sum(np.maximum(counts - 1, 0)))

    # the window's ends count as edges, so a clock that stops shows its gap
    inside = rising[(rising >= start) & (rising < stop)]
    marks = np.concatenate([[start], inside, [stop]])
    gap = float(np.max(np.diff(marks))) / period
    return missing, extra, gap


def measure(names, data, carrier_hz, start, stop=None, settle=0.5):
    time = wrdata.column(names, data, "time")
    clk = wrdata.column(names, data, "clk")
    txd = wrdata.column(names, data, "txd")
    current = wrdata.column(names, data, "ireader")

    if not carrier_hz > 0:
        raise ValueError("the carrier frequency must be positive")
    if stop is None:
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the modulation window lies outside the record")
    if not 0 <= settle < 1:
        raise ValueError("the settling part of a half-period must lie in 0 to 1")

    missing, extra, gap = clock_faults(time, clk, start, stop, carrier_hz)

    # reader current over the settled end of each TXD half-period
    amplitude = {0: [], 1: []}
    for begin, end, state in txd_halves(time, txd, start, stop):
        if state in amplitude:
            amplitude[state].append(carrier_amplitude(time, current, begin + settle * (end - begin),
                                                      end, carrier_hz))
    if not amplitude[0] or not amplitude[1]:
        raise ValueError("TXD has no whole half-period both high and low inside the window")
    current_on = float(np.mean(amplitude[1]))
    current_off = float(np.mean(amplitude[0]))
    if not current_on + current_off > 0:
        raise ValueError("the reader current has no carrier")
    depth = abs(current_off - current_on) / (current_off + current_on)

    return {
        "clk_missing": missing,
        "clk_extra": extra,
        "clk_gap_max_cycles": gap,
        "reader_on_ma": 1e3 * current_on,
        "reader_off_ma": 1e3 * current_off,
        "depth_pct": 100 * depth,
        "halves": len(amplitude[0]) + len(amplitude[1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Load modulation depth at the reader and CLK edges.")
    parser.add_argument("file", help="wrdata file with time, clk, txd and ireader")
    parser.add_argument("--carrier-hz", type=float, required=True)
    parser.add_argument("--start-us", type=float, required=True, help="first TXD edge")
    parser.add_argument("--stop-us", type=float, help="end of the window (default: end of record)")
    args = parser.parse_args(argv)

    try:
        names, data = wrdata.read(args.file)
        stop = None if args.stop_us is None else args.stop_us * 1e-6
        result = measure(names, data, args.carrier_hz, args.start_us * 1e-6, stop)
    except (OSError, ValueError) as error:
        print(f"modulation.py: {error}", file=sys.stderr)
        return 2

    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
