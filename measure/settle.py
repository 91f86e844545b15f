# Settling after a charge kick
import argparse
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import edges, kicks, rawfile, report


def kick_settles(time, out, phase, band=1e-3):
    """Dump windows, the quiet value before the first kick, and each kick's settling time in seconds."""
    windows = kicks.dump_windows(time, phase)
    quiet = kicks.quiet_value(time, out, windows[0][0])

    # settle each kick inside its own dump
    settles = [edges.last_exit(time, out, quiet, band, start, end) - start for start, end in windows]
    return windows, quiet, settles


def measure(time, out, phase, band=1e-3):
    windows, quiet, settles = kick_settles(time, out, phase, band)
    peaks = []
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        peaks.append(float(abs(out[inside] - quiet).max()))
    return {"settle_ns": max(settles) * 1e9, "kick_mv": max(peaks) * 1e3, "kicks": len(windows)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling time after each charge kick")
    parser.add_argument("raw")
    parser.add_argument("--out", default="out")
    parser.add_argument("--phase", default="phase")
    parser.add_argument("--band-mv", type=float, default=1.0)
    args = parser.parse_args(argv)

    plot = report.load("settle", args.raw)
    figures = measure(rawfile.vector(plot, "time"), rawfile.vector(plot, args.out),
                      rawfile.vector(plot, args.phase), args.band_mv * 1e-3)
    report.emit(figures)
    return 0


if __name__ == "__main__":
    report.run("settle", main)
