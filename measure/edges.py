# Threshold crossings
import numpy


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), by linear interpolation."""
    above = values > level
    if direction > 0:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, values, level, direction, after):
    found = crossings(time, values, level, direction)
    found = found[found >= after]
    if found.size == 0:
        return None
    return float(found[0])


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise ValueError(f"{instant:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(numpy.interp(instant, time, values))


def last_exit(time, values, target, band, start, stop):
    """Time after start of the last sample outside target +- band before stop, or start if none."""
    window = (time >= start) & (time <= stop)
    t = time[window]
    error = numpy.abs(values[window] - target)
    outside = numpy.nonzero(error > band)[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    if last + 1 >= t.size:
        return float(t[-1])
    # interpolate the return into the band
    e0, e1 = error[last], error[last + 1]
    return float(t[last] + (e0 - band) * (t[last + 1] - t[last]) / (e0 - e1))
