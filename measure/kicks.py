# Kick instants of the dump phase
import numpy

from measure import edges


def dump_windows(time, phase):
    """(start, end) of every dump: rising and next falling mid-swing crossing of the phase."""
    middle = 0.5 * (float(numpy.min(phase)) + float(numpy.max(phase)))
    if float(numpy.max(phase)) - float(numpy.min(phase)) < 0.1:
        raise ValueError("the dump phase never switches")
    starts = edges.crossings(time, phase, middle, +1)
    ends = edges.crossings(time, phase, middle, -1)
    if starts.size == 0:
        raise ValueError("no kick in the record")
    windows = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            raise ValueError(f"the record ends during the dump that starts at {start * 1e9:.1f} ns")
        windows.append((float(start), float(later[0])))
    return windows


def quiet_value(time, out, first_kick, span=200e-9, guard=10e-9):
    """Mean of the pin over the span just before the first kick."""
    window = (time >= first_kick - span) & (time <= first_kick - guard)
    if numpy.count_nonzero(window) < 2:
        raise ValueError("too few samples before the first kick for a quiet value")
    return float(numpy.mean(out[window]))
