#!/usr/bin/env python3
# =============================================================================
# frame.py                  ready time and faults of a whole-chip frame
# =============================================================================

import argparse
import sys

import numpy as np

try:
    from measure import edges, wrdata
except ImportError:
    import edges
    import wrdata


LOGIC_LOW    = 0.4
LOGIC_HIGH   = 0.8
RAIL_MIN     = 1.14
RAIL_MAX     = 1.26
DATA_WINDOW  = 4e-6


def first_high(time, state):
    high = np.flatnonzero(state == 1)
    return time[high[0]] if high.size else None


def excursions(outside):
    """Number of separate runs of True."""
    outside = np.asarray(outside, dtype=bool)
    if not outside.size:
        return 0
    return int(outside[0]) + int(np.count_nonzero(outside[1:] & ~outside[:-1]))


def data_faults(rising, falling, pauses, window, start):
    """Missing and extra DOUT edges.

    Each pause start expects one falling edge and each pause end one rising
    edge within window after it. Every other edge from start onward is extra.
    """
    used_rising = np.zeros(len(rising), dtype=bool)
    used_falling = np.zeros(len(falling), dtype=bool)
    missing = 0

    for pause_start, pause_end in pauses:
        for edge_times, used, due in ((falling, used_falling, pause_start),
                                      (rising, used_rising, pause_end)):
            candidates = np.flatnonzero((edge_times >= due) & (edge_times <= due + window) & ~used)
            if candidates.size:
                used[candidates[0]] = True
            else:
                missing += 1

    extra = int(np.count_nonzero((rising >= start) & ~used_rising)
                + np.count_nonzero((falling >= start) & ~used_falling))
    return missing, extra


def measure(names, data, carrier_hz, pauses, onset=0.0, low=LOGIC_LOW, high=LOGIC_HIGH,
            rail_min=RAIL_MIN, rail_max=RAIL_MAX, window=DATA_WINDOW):
    time = wrdata.column(names, data, "time")
    clk = wrdata.column(names, data, "clk")
    dout = wrdata.column(names, data, "dout")
    rstn = wrdata.column(names, data, "rstn")
    caldone = wrdata.column(names, data, "caldone")
    vdd12 = wrdata.column(names, data, "vdd12")

    if not carrier_hz > 0:
        raise ValueError("the carrier frequency must be positive")
    for pause_start, pause_end in pauses:
        if not pause_end > pause_start:
            raise ValueError(f"pause {pause_start}:{pause_end} does not end after it starts")
    if not time[0] <= onset < time[-1]:
        raise ValueError("the carrier onset lies outside the record")

    rstn_state = edges.logic_state(time, rstn, low, high)
    caldone_state = edges.logic_state(time, caldone, low, high)
    end = time[-1]

    # ready
    both = np.where((rstn_state == 1) & (caldone_state == 1), 1, 0)
    ready = first_high(time, both)
    ready_us = ((ready if ready is not None else end) - onset) * 1e6

    # reset, rail and clock after ready
    reset_faults = rail_faults = clock_faults = 0
    if ready is None:
        reset_faults = 1
    else:
        for signal in (rstn, caldone):
            _, falling = edges.edges(time, signal, low, high)
            reset_faults += int(np.count_nonzero(falling > ready))

        after = time >= ready
        rail_faults = excursions((vdd12[after] < rail_min) | (vdd12[after] > rail_max))

        clock_rising, _ = edges.edges(time, clk, low, high)
        counts = edges.edges_per_cycle(clock_rising, ready, end, 1.0 / carrier_hz)
        clock_faults = int(np.sum(np.abs(counts - 1)))

    # data from the start of calibration
    calibration = first_high(time, rstn_state)
    dout_rising, dout_falling = edges.edges(time, dout, low, high)
    missing, extra = data_faults(dout_rising, dout_falling, pauses, window,
                                 calibration if calibration is not None else end)

    return {
        "ready_us": ready_us,
        "faults": reset_faults + rail_faults + clock_faults + missing + extra,
        "vdd12_peak_v": float(np.max(vdd12)),
        "reset_faults": reset_faults,
        "rail_faults": rail_faults,
        "clock_faults": clock_faults,
        "data_missing": missing,
        "data_extra": extra,
        "edge_errors": missing + extra,
    }


def pause(text):
    try:
        start, end = (float(part) * 1e-6 for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"pause {text!r} is not START_US:END_US") from None
    return start, end


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ready time and faults of a frame from carrier onset.")
    parser.add_argument("file", help="wrdata file with time, clk, dout, rstn, caldone and vdd12")
    parser.add_argument("--carrier-hz", type=float, required=True)
    parser.add_argument("--pause", type=pause, action="append", default=[], metavar="START_US:END_US",
                        help="reader envelope leaves and regains full level; once a pause")
    parser.add_argument("--onset-us", type=float, default=0.0)
    parser.add_argument("--rail-min", type=float, default=RAIL_MIN)
    parser.add_argument("--rail-max", type=float, default=RAIL_MAX)
    args = parser.parse_args(argv)

    try:
        names, data = wrdata.read(args.file)
        result = measure(names, data, args.carrier_hz, args.pause, args.onset_us * 1e-6,
                         rail_min=args.rail_min, rail_max=args.rail_max)
    except (OSError, ValueError) as error:
        print(f"frame.py: {error}", file=sys.stderr)
        return 2

    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
