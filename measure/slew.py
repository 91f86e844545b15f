# Buffer slew rate
import argparse
import os
import sys

import numpy

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import edges, rawfile, report


def step_times(time, stimulus):
    """The first rising and the first later falling step of the input, at mid swing."""
    middle = 0.5 * (float(numpy.min(stimulus)) + float(numpy.max(stimulus)))
    rise = edges.first_crossing(time, stimulus, middle, +1, time[0])
    if rise is None:
        raise ValueError("the input has no rising step")
    fall = edges.first_crossing(time, stimulus, middle, -1, rise)
    if fall is None:
        raise ValueError("the input has no falling step after its rising one")
    return rise, fall


def edge_rate(time, out, start, initial, final, fraction=0.2):
    """Rate between fraction and 1 - fraction of the swing from initial to final, in V/s."""
    swing = final - initial
    if abs(swing) < 1e-6:
        raise ValueError("the output does not move")
    direction = 1 if swing > 0 else -1
    low_level = initial + fraction * swing
    high_level = initial + (1 - fraction) * swing
    t_low = edges.first_crossing(time, out, low_level, direction, start)
    if t_low is None:
        raise ValueError("the output never reaches 20% of its swing")
    t_high = edges.first_crossing(time, out, high_level, direction, t_low)
    if t_high is None:
        raise ValueError("the output never reaches 80% of its swing")
    return abs(swing) * (1 - 2 * fraction) / (t_high - t_low), t_high


def measure(time, stimulus, out, tail=None):
    rise, fall = step_times(time, stimulus)
    before_rise = edges.value_at(time, out, rise)
    before_fall = edges.value_at(time, out, fall)
    at_end = float(out[-1])

    rise_rate, rise_80 = edge_rate(time, out, rise, before_rise, before_fall)
    fall_rate, fall_80 = edge_rate(time, out, fall, before_fall, at_end)
    figures = {"slew_rise_v_us": rise_rate * 1e-6, "slew_fall_v_us": fall_rate * 1e-6}
    if tail is not None:
        lowest = min(edges.value_at(time, tail, rise_80), edges.value_at(time, tail, fall_80))
        figures["tail_vds_mv"] = lowest * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slew rates of a step response")
    parser.add_argument("raw")
    parser.add_argument("--input", default="input")
    parser.add_argument("--out", default="out")
    parser.add_argument("--tail", default="tail")
    args = parser.parse_args(argv)

    plot = report.load("slew", args.raw)
    time = rawfile.vector(plot, "time")
    tail = rawfile.vector(plot, args.tail) if args.tail else None
    figures = measure(time, rawfile.vector(plot, args.input), rawfile.vector(plot, args.out), tail)
    report.emit(figures)
    return 0


if __name__ == "__main__":
    report.run("slew", main)
