# Pin error a fixed time after each kick
import argparse
import os
import sys

import numpy

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import edges, kicks, rawfile, report


def window_mean(time, out, start, stop):
    """Mean of the pin between start and stop."""
    if not start < stop:
        raise ValueError(f"the quiet window {start * 1e6:.4g} to {stop * 1e6:.4g} us is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"the quiet window {start * 1e6:.4g} to {stop * 1e6:.4g} us lies outside the record")
    window = (time >= start) & (time <= stop)
    if numpy.count_nonzero(window) < 2:
        raise ValueError("too few samples in the quiet window")
    return float(numpy.mean(out[window]))


def measure(time, out, phase, delay=600e-9, quiet_window=None):
    """Worst pin error delay after each dump, from the quiet value before the first kick or in quiet_window.

    quiet_window lies wholly before the first dump or wholly after the last one.
    """
    windows = kicks.dump_windows(time, phase)
    if quiet_window is None:
        quiet = kicks.quiet_value(time, out, windows[0][0])
    else:
        start, stop = quiet_window
        if stop > windows[0][0] and start < windows[-1][1]:
            raise ValueError(f"the quiet window {start * 1e6:.4g} to {stop * 1e6:.4g} us overlaps the kicks, "
                             f"which run from {windows[0][0] * 1e6:.4g} to {windows[-1][1] * 1e6:.4g} us")
        quiet = window_mean(time, out, start, stop)
    errors = [abs(edges.value_at(time, out, start + delay) - quiet) for start, _ in windows]
    return {"hold_error_mv": max(errors) * 1e3, "kicks": len(windows), "quiet_v": quiet}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pin error a fixed delay after each kick")
    parser.add_argument("raw")
    parser.add_argument("--out", default="out")
    parser.add_argument("--phase", default="phase")
    parser.add_argument("--delay-ns", type=float, default=600.0)
    parser.add_argument("--quiet-from-us", type=float,
                        help="start of the window for the pin's quiet value, before the first kick or after the last, "
                             "in place of the 200 ns before the first kick")
    parser.add_argument("--quiet-to-us", type=float, help="end of that window")
    args = parser.parse_args(argv)

    # take the quiet value from the window, when one is given
    if (args.quiet_from_us is None) != (args.quiet_to_us is None):
        parser.error("--quiet-from-us and --quiet-to-us go together")
    quiet_window = None
    if args.quiet_from_us is not None:
        quiet_window = (args.quiet_from_us * 1e-6, args.quiet_to_us * 1e-6)

    plot = report.load("hold_error", args.raw)
    figures = measure(rawfile.vector(plot, "time"), rawfile.vector(plot, args.out),
                      rawfile.vector(plot, args.phase), args.delay_ns * 1e-9, quiet_window)
    report.emit(figures)
    return 0


if __name__ == "__main__":
    report.run("hold_error", main)
