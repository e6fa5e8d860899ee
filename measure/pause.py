#!/usr/bin/env python3
# =============================================================================
# pause.py                  comparator dip and limiter hold in ASK pauses
# =============================================================================

import argparse
import math
import sys

import numpy as np

try:
    from measure import wrdata
except ImportError:
    import wrdata


BOLTZMANN_Q = 8.617333e-5
CARRIER_HZ  = 13.56e6
EDGE_WINDOW = 4e-6
AVERAGE     = 4
DRIVE_MIN   = 0.35


def window_average(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise wrdata.WrdataError(f"fewer than two samples in {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def edge_dips(time, difference, pauses, window=EDGE_WINDOW):
    """A - B swing at each pause edge, in V, positive when it has the right sign.

    The leading edge must take A below B, the trailing edge A above B, each
    within window after the edge.
    """
    dips = []
    for start, end in pauses:
        for due, sign in ((start, -1.0), (end, 1.0)):
            keep = (time >= due) & (time <= due + window)
            if np.count_nonzero(keep) < 2:
                raise wrdata.WrdataError(f"no samples after the pause edge at {due * 1e6:.3f} us")
            dips.append(float(np.max(sign * difference[keep])))
    return dips


def drive_change(time, drive, pauses, temp_c, drive_min, carrier_hz=CARRIER_HZ, cycles=AVERAGE):
    """Largest relative change of the limiter's gate drive inside a pause, in %.

    drive is the source-gate voltage of the drive mirror's diode. Its change
    over kT/q bounds the relative change of the current, because no MOS has
    a larger gm/I than in weak inversion with n = 1. A pause that starts with
    the drive under drive_min finds the limiter off, and counts as no change.
    """
    span = cycles / carrier_hz
    thermal = BOLTZMANN_Q * (temp_c + 273.15)
    worst = 0.0
    for start, end in pauses:
        if end - start < 2 * span:
            raise ValueError(f"pause {start}:{end} is too short to average")
        before = window_average(time, drive, start - 1e-6, start)
        if before < drive_min:
            continue
        t = start
        while t + span <= end:
            change = abs(window_average(time, drive, t, t + span) - before)
            worst = max(worst, change)
            t += span
    return 100.0 * (math.exp(worst / thermal) - 1.0)


def measure(names, data, pauses, temp_c, drive_net=None, supply_net=None, drive_min=DRIVE_MIN):
    time = wrdata.column(names, data, "time")
    difference = wrdata.column(names, data, "a") - wrdata.column(names, data, "b")
    if not pauses:
        raise ValueError("no pause given")
    for start, end in pauses:
        if not end > start:
            raise ValueError(f"pause {start}:{end} does not end after it starts")
        if start < time[0] + 1e-6 or end + EDGE_WINDOW > time[-1]:
            raise ValueError(f"pause {start}:{end} is not inside the record with its windows")
    dips = edge_dips(time, difference, pauses)
    result = {
        "dip_min_mv": 1e3 * min(dips),
        "dip_lead_min_mv": 1e3 * min(dips[0::2]),
        "dip_trail_min_mv": 1e3 * min(dips[1::2]),
    }
    if drive_net is not None:
        drive = wrdata.column(names, data, supply_net) - wrdata.column(names, data, drive_net)
        result["drive_change_pct"] = drive_change(time, drive, pauses, temp_c, drive_min)
        result["limiter_on"] = int(window_average(time, drive, pauses[0][0] - 1e-6, pauses[0][0]) >= drive_min)
    return result


def pause(text):
    try:
        start, end = (float(part) * 1e-6 for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"pause {text!r} is not START_US:END_US") from None
    return start, end


def main(argv=None):
    parser = argparse.ArgumentParser(description="A - B dip at each pause edge and the limiter's hold.")
    parser.add_argument("file", help="wrdata file with time, a and b, and the drive nets if given")
    parser.add_argument("--pause", type=pause, action="append", default=[], metavar="START_US:END_US",
                        help="reader envelope leaves and regains full level; once a pause")
    parser.add_argument("--temp-c", type=float, required=True)
    parser.add_argument("--drive", help="gate of the limiter's drive mirror")
    parser.add_argument("--supply", help="source of the drive mirror")
    parser.add_argument("--drive-min-v", type=float, default=DRIVE_MIN,
                        help="drive under which the limiter counts as off")
    args = parser.parse_args(argv)
    if (args.drive is None) != (args.supply is None):
        parser.error("--drive and --supply go together")

    try:
        names, data = wrdata.read(args.file)
        result = measure(names, data, args.pause, args.temp_c, args.drive, args.supply, args.drive_min_v)
    except (OSError, ValueError) as error:
        print(f"pause.py: {error}", file=sys.stderr)
        return 2

    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
