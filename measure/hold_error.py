# Pin error a fixed time after each kick
import argparse
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import edges, kicks, rawfile, report


def measure(time, out, phase, delay=600e-9):
    windows = kicks.dump_windows(time, phase)
    quiet = kicks.quiet_value(time, out, windows[0][0])
    errors = [abs(edges.value_at(time, out, start + delay) - quiet) for start, _ in windows]
    return {"hold_error_mv": max(errors) * 1e3, "kicks": len(windows), "quiet_v": quiet}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pin error a fixed delay after each kick")
    parser.add_argument("raw")
    parser.add_argument("--out", default="out")
    parser.add_argument("--phase", default="phase")
    parser.add_argument("--delay-ns", type=float, default=600.0)
    args = parser.parse_args(argv)

    plot = report.load("hold_error", args.raw)
    figures = measure(rawfile.vector(plot, "time"), rawfile.vector(plot, args.out),
                      rawfile.vector(plot, args.phase), args.delay_ns * 1e-9)
    report.emit(figures)
    return 0


if __name__ == "__main__":
    report.run("hold_error", main)
