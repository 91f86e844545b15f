# Fit of the buffer's behavioural model
import math

import numpy
from scipy import optimize

from measure import rawfile

MILLER_CAPACITANCE = 2e-12
LOOP_BAND_HZ = (1e5, 1e8)
LOOP_CURVES = ("t_10", "t_32", "z_10", "z_32")
SLEW_WINDOWS = ((0.45e-6, 1.5e-6), (3.45e-6, 4.5e-6))
SLEW_SCALE = 1e-3

# starting point and bounds of each fitted parameter
START = {"gm": 100e-6, "first_capacitance": 0.5e-12, "zero_resistance": 10e3, "output_gm": 1.5e-3,
         "rise_current": 10e-6, "fall_current": 10e-6, "sink_share": 0.67}
BOUNDS = {"gm": (1e-6, 10e-3), "first_capacitance": (10e-15, 20e-12), "zero_resistance": (100.0, 1e6),
          "output_gm": (10e-6, 100e-3), "rise_current": (0.2e-6, 500e-6), "fall_current": (0.2e-6, 500e-6),
          "sink_share": (0.01, 0.99)}
LOOP_UNKNOWNS = ("gm", "first_capacitance", "zero_resistance", "output_gm")
SLEW_UNKNOWNS = ("rise_current", "fall_current", "sink_share")


def loop_curves(plot):
    """Frequency and the four complex curves of a loop record, checked."""
    frequency = numpy.real(rawfile.vector(plot, "frequency"))
    curves = {name: numpy.asarray(rawfile.vector(plot, name), dtype=complex) for name in LOOP_CURVES}
    if frequency.size < 10 or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("the loop record has no rising frequency scale")
    for name, values in curves.items():
        if values.shape != frequency.shape:
            raise ValueError(f"{name} has {values.size} points against {frequency.size} frequencies")
        if numpy.any(values == 0):
            raise ValueError(f"{name} is zero at some frequency")
    return frequency, curves


def band(frequency):
    low, high = LOOP_BAND_HZ
    inside = (frequency >= low) & (frequency <= high)
    if numpy.count_nonzero(inside) < 10:
        raise ValueError(f"fewer than 10 points between {low:.3g} and {high:.3g} Hz")
    return inside


def loop_error(model, measured, frequency):
    """Log ratio of model to measured curves in the band, as real and imaginary parts.

    The real part is the gain error in nepers and the imaginary part the phase
    error in radians, so both curves of both loads weigh alike.
    """
    inside = band(frequency)
    parts = []
    for name in LOOP_CURVES:
        ratio = numpy.log(model[name][inside] / measured[name][inside])
        parts += [ratio.real, ratio.imag]
    error = numpy.concatenate(parts)
    if not numpy.all(numpy.isfinite(error)):
        raise ValueError("the loop error is not finite")
    return error


def split_output(params):
    """Source and sink transconductance from their sum and the sink's share."""
    total, share = params["output_gm"], params["sink_share"]
    return (1 - share) * total, share * total


def model_parameters(params):
    """The Verilog-A parameters of a fit."""
    source_gm, sink_gm = split_output(params)
    names = ("offset", "gm", "rise_current", "fall_current", "first_capacitance", "miller_capacitance",
             "zero_resistance", "quiescent_current")
    values = {name: params[name] for name in names}
    values.update(source_gm=source_gm, sink_gm=sink_gm)
    return values


def _to_vector(params, unknowns):
    vector = []
    for name in unknowns:
        if name == "sink_share":
            vector.append(math.log(params[name] / (1 - params[name])))
        else:
            vector.append(math.log(params[name]))
    return numpy.array(vector)


def _from_vector(vector, unknowns, params):
    fitted = dict(params)
    for name, value in zip(unknowns, vector):
        fitted[name] = 1 / (1 + math.exp(-value)) if name == "sink_share" else math.exp(value)
    return fitted


def _bounds(unknowns):
    low = {name: (b[0] / (1 - b[0]) if name == "sink_share" else b[0]) for name, b in BOUNDS.items()}
    high = {name: (b[1] / (1 - b[1]) if name == "sink_share" else b[1]) for name, b in BOUNDS.items()}
    return ([math.log(low[name]) for name in unknowns], [math.log(high[name]) for name in unknowns])


def _solve(residuals, params, unknowns):
    start = numpy.clip(_to_vector(params, unknowns), *_bounds(unknowns))
    solution = optimize.least_squares(residuals, start, bounds=_bounds(unknowns), diff_step=1e-3,
                                      x_scale=1.0, max_nfev=200)
    if solution.status <= 0:
        raise ValueError(f"the fit did not converge: {solution.message}")
    rms = float(numpy.sqrt(numpy.mean(solution.fun ** 2)))
    return _from_vector(solution.x, unknowns, params), rms, solution.nfev


def fit_loop(frequency, measured, simulate, params):
    """Fit the small-signal parameters to the loop gain and output impedance.

    simulate(params) returns the model's curves on the same frequencies.
    Returns the fitted parameters, the rms log error and the number of runs.
    """
    def residuals(vector):
        return loop_error(simulate(_from_vector(vector, LOOP_UNKNOWNS, params)), measured, frequency)
    return _solve(residuals, params, LOOP_UNKNOWNS)


def slew_mask(time):
    mask = numpy.zeros(time.shape, dtype=bool)
    for start, stop in SLEW_WINDOWS:
        mask |= (time >= start) & (time <= stop)
    if numpy.count_nonzero(mask) < 100 or time[-1] < SLEW_WINDOWS[-1][1]:
        raise ValueError("the slew record does not cover both edges")
    return mask


def slew_error(model_time, model_out, time, out):
    """Model minus measured pin over both edges, in millivolts."""
    if model_time[-1] < SLEW_WINDOWS[-1][1]:
        raise ValueError("the model's slew record is too short")
    mask = slew_mask(time)
    error = (numpy.interp(time[mask], model_time, model_out) - out[mask]) / SLEW_SCALE
    if not numpy.all(numpy.isfinite(error)):
        raise ValueError("the slew error is not finite")
    return error


def fit_slew(time, out, simulate, params):
    """Fit the current limits and the output devices' share to the step response.

    simulate(params) returns the model's time and pin. Returns the fitted
    parameters, the rms error in millivolts and the number of runs.
    """
    time = numpy.asarray(time, dtype=float)
    out = numpy.asarray(out, dtype=float)
    if time.shape != out.shape:
        raise ValueError("time and pin differ in length")
    slew_mask(time)

    def residuals(vector):
        model_time, model_out = simulate(_from_vector(vector, SLEW_UNKNOWNS, params))
        return slew_error(model_time, model_out, time, out)
    return _solve(residuals, params, SLEW_UNKNOWNS)


def settle_error_pct(model_ns, transistor_ns):
    if not (math.isfinite(model_ns) and math.isfinite(transistor_ns)) or transistor_ns <= 0 or model_ns < 0:
        raise ValueError(f"settling times {model_ns} and {transistor_ns} ns cannot be compared")
    return abs(model_ns - transistor_ns) / transistor_ns * 100
