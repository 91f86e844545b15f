# Start-up time
import argparse
import os
import sys

import numpy

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import edges, rawfile, report


def measure(time, signal, band_percent, start=None, peak_from=None, volts=False):
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be two vectors of equal length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise ValueError("the record holds non-finite values")
    if start is None:
        start = float(time[0])
    if peak_from is None:
        peak_from = start
    if start < time[0] or peak_from < time[0] or max(start, peak_from) >= time[-1]:
        raise ValueError("the start lies outside the record")
    final = float(signal[-1])
    if final == 0:
        raise ValueError("the signal ends at zero")

    # take the peak past the final value, away from zero
    watched = time >= peak_from
    overshoot = max(float(numpy.max(numpy.sign(final) * (signal[watched] - final))), 0.0)

    kept = time >= start
    time, signal = time[kept], signal[kept]
    band = abs(final) * band_percent / 100
    settled = edges.last_exit(time, signal, final, band, float(time[0]), float(time[-1]))

    # refuse a record whose last tenth still drifts by half the band
    tenth = edges.value_at(time, signal, float(time[0]) + 0.9 * float(time[-1] - time[0]))
    if abs(final - tenth) > band / 2:
        raise ValueError("the signal still drifts over the last tenth of the record")

    figures = {"startup_us": (settled - time[0]) * 1e6, "final_value": final,
               "overshoot_pct": overshoot / abs(final) * 100}
    if volts:
        figures["overshoot_mv"] = overshoot * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time for a signal to stay within a band of its final value")
    parser.add_argument("raw")
    parser.add_argument("--signal", default="signal")
    parser.add_argument("--band", type=float, required=True, help="band in percent of the final value")
    parser.add_argument("--start-us", type=float, help="count from this time instead of the record's start")
    parser.add_argument("--peak-from-us", type=float, help="look for the overshoot from this time instead of the start")
    parser.add_argument("--volts", action="store_true", help="the signal is a voltage, so print its overshoot in mV")
    args = parser.parse_args(argv)

    plot = report.load("startup", args.raw)
    figures = measure(rawfile.vector(plot, "time"), rawfile.vector(plot, args.signal), args.band,
                      None if args.start_us is None else args.start_us * 1e-6,
                      None if args.peak_from_us is None else args.peak_from_us * 1e-6,
                      args.volts)
    report.emit(figures)
    return 0


if __name__ == "__main__":
    report.run("startup", main)
