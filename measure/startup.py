# Start-up time
import argparse
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import edges, rawfile, report


def measure(time, signal, band_percent, start=None):
    if start is not None:
        kept = time >= start
        time, signal = time[kept], signal[kept]
    final = float(signal[-1])
    if final == 0:
        raise ValueError("the signal ends at zero")
    band = abs(final) * band_percent / 100
    settled = edges.last_exit(time, signal, final, band, float(time[0]), float(time[-1]))

    # refuse a record whose last tenth still drifts by half the band
    tenth = edges.value_at(time, signal, float(time[0]) + 0.9 * float(time[-1] - time[0]))
    if abs(final - tenth) > band / 2:
        raise ValueError("the signal still drifts over the last tenth of the record")

    return {"startup_us": (settled - time[0]) * 1e6, "final_value": final}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time for a signal to stay within a band of its final value")
    parser.add_argument("raw")
    parser.add_argument("--signal", default="signal")
    parser.add_argument("--band", type=float, required=True, help="band in percent of the final value")
    parser.add_argument("--start-us", type=float, help="count from this time instead of the record's start")
    args = parser.parse_args(argv)

    plot = report.load("startup", args.raw)
    figures = measure(rawfile.vector(plot, "time"), rawfile.vector(plot, args.signal), args.band,
                      None if args.start_us is None else args.start_us * 1e-6)
    report.emit(figures)
    return 0


if __name__ == "__main__":
    report.run("startup", main)
