# Measurement scripts against known answers
import math
import os
import shutil
import subprocess
import sys

import numpy
import pytest

from measure import hold_error, rawfile, settle, slew, startup

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def trapezoid(rise_rate, fall_rate, low=0.75, high=1.05):
    """Pin ramps from low to high at rise_rate from 1 us, back at fall_rate from 6 us (V/us)."""
    time = numpy.linspace(0, 10e-6, 20001)
    out = numpy.full_like(time, low)
    swing = high - low
    rise_end = 1e-6 + swing / (rise_rate * 1e6)
    fall_end = 6e-6 + swing / (fall_rate * 1e6)
    rising = (time >= 1e-6) & (time < rise_end)
    out[rising] = low + (time[rising] - 1e-6) * rise_rate * 1e6
    out[(time >= rise_end) & (time < 6e-6)] = high
    falling = (time >= 6e-6) & (time < fall_end)
    out[falling] = high - (time[falling] - 6e-6) * fall_rate * 1e6
    stimulus = numpy.where((time >= 1e-6) & (time < 6e-6), high, low)
    return time, stimulus, out


def kicked_pin(taus, quiet=0.9, depth=0.056, period=1e-6, first=2e-6):
    """Pin that drops by depth at each kick and recovers with the given time constants."""
    time = numpy.linspace(0, first + period * len(taus), 200001)
    out = numpy.full_like(time, quiet)
    phase = numpy.zeros_like(time)
    for number, tau in enumerate(taus):
        start = first + number * period
        after = (time >= start) & (time < start + period)
        out[after] = quiet - depth * numpy.exp(-(time[after] - start) / tau)
        phase[(time >= start) & (time < start + 0.88 * period)] = 1.8
    return time, out, phase


# slew
def test_slew_of_a_known_ramp():
    print("slew: 3 V/us rising, 2 V/us falling")
    time, stimulus, out = trapezoid(3.0, 2.0)
    figures = slew.measure(time, stimulus, out)
    assert figures["slew_rise_v_us"] == pytest.approx(3.0, rel=0.01)
    assert figures["slew_fall_v_us"] == pytest.approx(2.0, rel=0.01)


def test_slew_keeps_the_edges_apart():
    print("slew: 2 V/us rising, 3 V/us falling")
    time, stimulus, out = trapezoid(2.0, 3.0)
    figures = slew.measure(time, stimulus, out)
    assert figures["slew_rise_v_us"] == pytest.approx(2.0, rel=0.01)
    assert figures["slew_fall_v_us"] == pytest.approx(3.0, rel=0.01)


@pytest.mark.parametrize("rise_tail, fall_tail", [(0.30, 0.12), (0.12, 0.30)])
def test_tail_takes_the_lower_80_percent_point(rise_tail, fall_tail):
    print(f"slew: tail {rise_tail} V on the rise, {fall_tail} V on the fall")
    time, stimulus, out = trapezoid(3.0, 3.0)
    tail = numpy.where(time < 4e-6, rise_tail, fall_tail)
    figures = slew.measure(time, stimulus, out, tail)
    assert figures["tail_vds_mv"] == pytest.approx(120.0, rel=1e-6)


def test_slew_refuses_a_pin_that_never_moves():
    time, stimulus, _ = trapezoid(3.0, 3.0)
    with pytest.raises(ValueError):
        slew.measure(time, stimulus, numpy.full_like(time, 0.9))


# settling
def test_settling_of_a_known_exponential():
    tau = 80e-9
    print(f"settle: tau {tau * 1e9:.0f} ns, 56 mV kick, 1 mV band")
    time, out, phase = kicked_pin([tau, tau])
    figures = settle.measure(time, out, phase)
    assert figures["settle_ns"] == pytest.approx(tau * math.log(56) * 1e9, rel=0.01)
    assert figures["kick_mv"] == pytest.approx(56, rel=0.01)
    assert figures["kicks"] == 2


@pytest.mark.parametrize("taus", [[60e-9, 150e-9, 90e-9], [150e-9, 90e-9, 60e-9]])
def test_settling_picks_the_worst_kick(taus):
    print(f"settle: kicks with tau {[round(t * 1e9) for t in taus]} ns")
    time, out, phase = kicked_pin(taus)
    figures = settle.measure(time, out, phase)
    assert figures["settle_ns"] == pytest.approx(150e-9 * math.log(56) * 1e9, rel=0.01)


def test_settling_refuses_a_record_that_ends_in_a_dump():
    time, out, phase = kicked_pin([80e-9])
    cut = time < 2.5e-6
    with pytest.raises(ValueError):
        settle.measure(time[cut], out[cut], phase[cut])


# hold error
@pytest.mark.parametrize("taus", [[100e-9, 200e-9], [200e-9, 100e-9]])
def test_hold_error_picks_the_worst_kick(taus):
    print(f"hold_error: kicks with tau {[round(t * 1e9) for t in taus]} ns")
    time, out, phase = kicked_pin(taus)
    figures = hold_error.measure(time, out, phase)
    expected = 56 * math.exp(-600e-9 / 200e-9)
    assert figures["hold_error_mv"] == pytest.approx(expected, rel=0.01)


def test_hold_error_sign_does_not_cancel():
    time, out, phase = kicked_pin([200e-9])
    mirrored = 2 * 0.9 - out
    low = hold_error.measure(time, out, phase)["hold_error_mv"]
    high = hold_error.measure(time, mirrored, phase)["hold_error_mv"]
    assert low == pytest.approx(high, rel=1e-6) and low > 0


def stepped_pin(taus, depths, drift=3e-3, drift_tau=5e-6, quiet=0.9, first=4e-6, period=1e-6):
    """Pin quiet to 2 us, moved by drift during a step from 2 to 3 us, decaying from 3 us, kicked from first."""
    time = numpy.linspace(0, first + period * len(taus), 240001)
    out = numpy.full_like(time, quiet)
    phase = numpy.zeros_like(time)
    stepping = (time >= 2e-6) & (time < 3e-6)
    out[stepping] -= drift * (time[stepping] - 2e-6) / 1e-6
    after = time >= 3e-6
    out[after] -= drift * numpy.exp(-(time[after] - 3e-6) / drift_tau)
    for number, (tau, depth) in enumerate(zip(taus, depths)):
        start = first + number * period
        kicked = (time >= start) & (time < start + period)
        out[kicked] -= depth * numpy.exp(-(time[kicked] - start) / tau)
        phase[(time >= start) & (time < start + 0.88 * period)] = 1.8
    return time, out, phase


def stepped_errors(taus, depths, drift=3e-3, drift_tau=5e-6, first=4e-6, period=1e-6):
    """Each kick's error 600 ns after its dump, from the value before the step, in mV."""
    errors = []
    for number, (tau, depth) in enumerate(zip(taus, depths)):
        instant = first + number * period + 600e-9
        errors.append((depth * math.exp(-600e-9 / tau) + drift * math.exp(-(instant - 3e-6) / drift_tau)) * 1e3)
    return errors


def test_hold_error_counts_the_drift_after_a_step():
    taus, depths = [150e-9] * 4, [0.056] * 4
    errors = stepped_errors(taus, depths)
    print(f"hold_error: 3 mV drift after the step, kick errors {[round(e, 3) for e in errors]} mV")
    time, out, phase = stepped_pin(taus, depths)
    figures = hold_error.measure(time, out, phase, quiet_window=(1e-6, 2e-6))
    assert figures["hold_error_mv"] == pytest.approx(max(errors), rel=0.01)
    assert figures["quiet_v"] == pytest.approx(0.9, abs=1e-9)
    assert figures["kicks"] == 4

    # the default window, just before the first kick, hides most of the drift
    default = hold_error.measure(time, out, phase)["hold_error_mv"]
    print(f"hold_error: {default:.3f} mV from the value before the first kick")
    assert default < 0.5 * max(errors)


def test_hold_error_window_inside_the_step_reads_differently():
    taus, depths = [150e-9] * 3, [0.056] * 3
    time, out, phase = stepped_pin(taus, depths)
    before = hold_error.measure(time, out, phase, quiet_window=(1e-6, 2e-6))["hold_error_mv"]
    inside = hold_error.measure(time, out, phase, quiet_window=(2.5e-6, 3e-6))["hold_error_mv"]
    print(f"hold_error: {before:.3f} mV from before the step, {inside:.3f} mV from inside it")
    assert inside == pytest.approx(before - 2.25, rel=0.01)


@pytest.mark.parametrize("depths", [[0.030, 0.080, 0.050], [0.050, 0.030, 0.080], [0.080, 0.050, 0.030]])
def test_hold_error_after_a_step_picks_the_worst_kick(depths):
    taus = [200e-9] * 3
    errors = stepped_errors(taus, depths, drift=1e-3)
    print(f"hold_error: kick depths {[round(d * 1e3) for d in depths]} mV, errors {[round(e, 3) for e in errors]} mV")
    time, out, phase = stepped_pin(taus, depths, drift=1e-3)
    figures = hold_error.measure(time, out, phase, quiet_window=(1e-6, 2e-6))
    assert figures["hold_error_mv"] == pytest.approx(max(errors), rel=0.01)


@pytest.mark.parametrize("window", [(2e-6, 1e-6), (1e-6, 1e-6), (-1e-6, 1e-6), (3e-6, 5e-6), (1.5e-6, 1.5e-6 + 1e-12)])
def test_hold_error_refuses_a_bad_quiet_window(window):
    time, out, phase = stepped_pin([150e-9] * 2, [0.056] * 2)
    with pytest.raises(ValueError):
        hold_error.measure(time, out, phase, quiet_window=window)


@pytest.mark.parametrize("options", [["--quiet-from-us", "1"], ["--quiet-to-us", "2"],
                                     ["--quiet-from-us", "one", "--quiet-to-us", "2"],
                                     ["--quiet-from-us", "5", "--quiet-to-us", "6"]])
def test_hold_error_script_refuses_garbled_window_options(raw_writer, options):
    time, out, phase = stepped_pin([150e-9] * 2, [0.056] * 2)
    path = raw_writer("stepped.raw", {"time": time, "out": out, "phase": phase})
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "hold_error.py"), path] + options,
                            capture_output=True, text=True)
    print(f"hold_error {' '.join(options)}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_hold_error_script_reads_a_stepped_record(raw_writer):
    taus, depths = [150e-9] * 3, [0.056] * 3
    time, out, phase = stepped_pin(taus, depths)
    path = raw_writer("stepped.raw", {"time": time, "out": out, "phase": phase})
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "hold_error.py"), path,
                             "--quiet-from-us", "1", "--quiet-to-us", "2"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    print(f"hold_error: printed {printed}")
    assert float(printed["hold_error_mv"]) == pytest.approx(max(stepped_errors(taus, depths)), rel=0.01)


@pytest.mark.parametrize("missing", ["file", "phase"])
def test_hold_error_script_fails_on_a_missing_input(raw_writer, tmp_path, missing):
    time, out, phase = stepped_pin([150e-9] * 2, [0.056] * 2)
    if missing == "file":
        path = str(tmp_path / "none.raw")
    else:
        path = raw_writer("no_phase.raw", {"time": time, "out": out})
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "hold_error.py"), path,
                             "--quiet-from-us", "1", "--quiet-to-us", "2"], capture_output=True, text=True)
    print(f"hold_error without its {missing}: exit {result.returncode}")
    assert result.returncode != 0
    assert " = " not in result.stdout


def moved_pin(taus, depths, shift=2e-3, shift_tau=2e-6, quiet=0.9, first=4e-6, period=1e-6, tail=20e-6):
    """Pin moved by shift from 3 us with shift_tau, kicked from first, then left quiet for tail."""
    end = first + period * len(taus) + tail
    time = numpy.linspace(0, end, int(round(end / 0.5e-9)) + 1)
    out = numpy.full_like(time, quiet)
    phase = numpy.zeros_like(time)
    after = time >= 3e-6
    out[after] += shift * (1 - numpy.exp(-(time[after] - 3e-6) / shift_tau))
    for number, (tau, depth) in enumerate(zip(taus, depths)):
        start = first + number * period
        kicked = (time >= start) & (time < start + period)
        out[kicked] -= depth * numpy.exp(-(time[kicked] - start) / tau)
        phase[(time >= start) & (time < start + 0.88 * period)] = 1.8
    return time, out, phase


def moved_errors(taus, depths, shift=2e-3, shift_tau=2e-6, first=4e-6, period=1e-6):
    """Each kick's error 600 ns after its dump, from the settled value after the move, in mV."""
    errors = []
    for number, (tau, depth) in enumerate(zip(taus, depths)):
        instant = first + number * period + 600e-9
        errors.append((depth * math.exp(-600e-9 / tau) + shift * math.exp(-(instant - 3e-6) / shift_tau)) * 1e3)
    return errors


def test_hold_error_from_the_settled_value_after_the_kicks():
    taus, depths = [150e-9] * 4, [0.056] * 4
    errors = moved_errors(taus, depths)
    print(f"hold_error: 2 mV move, quiet value after the kicks, kick errors {[round(e, 3) for e in errors]} mV")
    time, out, phase = moved_pin(taus, depths)
    figures = hold_error.measure(time, out, phase, quiet_window=(20e-6, 28e-6))
    assert figures["hold_error_mv"] == pytest.approx(max(errors), rel=0.01)
    assert figures["quiet_v"] == pytest.approx(0.902, abs=1e-7)
    assert figures["kicks"] == 4

    # the value before the move counts the whole shift the other way
    before = hold_error.measure(time, out, phase, quiet_window=(1e-6, 2e-6))["hold_error_mv"]
    print(f"hold_error: {before:.3f} mV from the value before the move")
    assert before == pytest.approx(2 - min(errors) + 2 * 0.056 * math.exp(-4), rel=0.02)


@pytest.mark.parametrize("depths", [[0.030, 0.080, 0.050], [0.080, 0.050, 0.030]])
def test_hold_error_after_the_kicks_picks_the_worst_kick(depths):
    taus = [200e-9] * 3
    errors = moved_errors(taus, depths, shift=0.5e-3)
    print(f"hold_error: kick depths {[round(d * 1e3) for d in depths]} mV, errors {[round(e, 3) for e in errors]} mV")
    time, out, phase = moved_pin(taus, depths, shift=0.5e-3)
    figures = hold_error.measure(time, out, phase, quiet_window=(20e-6, 27e-6))
    assert figures["hold_error_mv"] == pytest.approx(max(errors), rel=0.01)


@pytest.mark.parametrize("window", [(6.5e-6, 10e-6), (3e-6, 27e-6), (6.8e-6, 7.5e-6)])
def test_hold_error_refuses_a_window_over_the_kicks(window):
    time, out, phase = moved_pin([150e-9] * 3, [0.056] * 3)
    print(f"hold_error: quiet window {window[0] * 1e6:.3g} to {window[1] * 1e6:.3g} us, kicks 4 to 6.88 us")
    with pytest.raises(ValueError):
        hold_error.measure(time, out, phase, quiet_window=window)


def test_hold_error_script_reads_a_window_after_the_kicks(raw_writer):
    taus, depths = [150e-9] * 3, [0.056] * 3
    time, out, phase = moved_pin(taus, depths)
    path = raw_writer("moved.raw", {"time": time, "out": out, "phase": phase})
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "hold_error.py"), path,
                             "--quiet-from-us", "20", "--quiet-to-us", "27"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    print(f"hold_error: printed {printed}")
    assert float(printed["hold_error_mv"]) == pytest.approx(max(moved_errors(taus, depths)), rel=0.01)

# start-up
@pytest.mark.parametrize("final", [0.9, -6e-6])
def test_startup_of_a_known_exponential(final):
    tau = 4e-6
    print(f"startup: final {final}, tau {tau * 1e6:.0f} us, 0.5% band")
    time = numpy.linspace(0, 100e-6, 100001)
    signal = final * (1 - numpy.exp(-time / tau))
    figures = startup.measure(time, signal, 0.5)
    assert figures["startup_us"] == pytest.approx(tau * math.log(200) * 1e6, rel=0.01)


def test_startup_refuses_a_record_too_short():
    time = numpy.linspace(0, 20e-6, 2001)
    signal = 0.9 * (1 - numpy.exp(-time / 4e-6))
    with pytest.raises(ValueError):
        startup.measure(time, signal, 0.5)


# raw files
def test_raw_round_trip_binary_and_ascii(raw_writer):
    time = numpy.linspace(0, 1e-6, 11)
    for binary in (True, False):
        path = raw_writer(f"round_{binary}.raw", {"time": time, "v(out)": time * 2}, binary)
        plot = rawfile.read(path)
        assert numpy.allclose(rawfile.vector(plot, "out"), time * 2)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_file_fails(raw_writer, binary):
    time = numpy.linspace(0, 1e-6, 101)
    path = raw_writer("whole.raw", {"time": time, "v(out)": time}, binary)
    data = open(path, "rb").read()
    cut = path + ".cut"
    with open(cut, "wb") as handle:
        handle.write(data[: len(data) - 40])
    print(f"raw: reading a file cut by 40 bytes ({'binary' if binary else 'ascii'})")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nNo. Points: 3\nVariables:\nBinary:\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(str(path))


def test_missing_vector_fails(raw_writer):
    path = raw_writer("few.raw", {"time": numpy.arange(3.0), "v(out)": numpy.arange(3.0)})
    with pytest.raises(rawfile.RawFileError):
        rawfile.vector(rawfile.read(path), "phase")


@pytest.mark.parametrize("script", ["slew", "settle", "hold_error"])
def test_scripts_exit_nonzero_on_a_truncated_file(raw_writer, script):
    time, stimulus, out = trapezoid(3.0, 3.0)
    path = raw_writer("cut.raw", {"time": time, "input": stimulus, "out": out, "phase": stimulus})
    data = open(path, "rb").read()
    with open(path, "wb") as handle:
        handle.write(data[:-1000])
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", f"{script}.py"), path],
                            capture_output=True, text=True)
    print(f"{script}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_startup_script_exits_nonzero_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "startup.py"),
                             str(tmp_path / "none.raw"), "--band", "0.5"], capture_output=True, text=True)
    assert result.returncode != 0


# a file that ngspice wrote
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_rc_step(tmp_path):
    shutil.copy(os.path.join(CASES, "rc_step.spice"), tmp_path)
    print("ngspice: 10 kOhm and 10 pF step, 0.3 V")
    subprocess.run(["ngspice", "-b", "rc_step.spice"], cwd=tmp_path, check=True, capture_output=True)
    expected = 0.6 * 0.3 / (100e-9 * math.log(4)) * 1e-6
    for name in ("rc_step.raw", "rc_step_ascii.raw"):
        plot = rawfile.read(str(tmp_path / name))
        figures = slew.measure(rawfile.vector(plot, "time"), rawfile.vector(plot, "input"),
                               rawfile.vector(plot, "out"), rawfile.vector(plot, "tail"))
        assert figures["slew_rise_v_us"] == pytest.approx(expected, rel=0.02)
        assert figures["slew_fall_v_us"] == pytest.approx(expected, rel=0.02)
        assert figures["tail_vds_mv"] == pytest.approx(200, rel=1e-6)


def test_startup_counts_from_a_later_ramp():
    tau = 4e-6
    time = numpy.linspace(0, 300e-6, 300001)
    signal = numpy.where(time < 50e-6, 0.9 * (1 - numpy.exp(-time / tau)), 0.0)
    again = time >= 150e-6
    signal[again] = 0.9 * (1 - numpy.exp(-(time[again] - 150e-6) / (2 * tau)))
    figures = startup.measure(time, signal, 0.5, start=150e-6)
    assert figures["startup_us"] == pytest.approx(2 * tau * math.log(200) * 1e6, rel=0.01)


# start-up overshoot
def overshooting_start(final=0.9, peak=0.04, tau=4e-6, ramp=10e-6):
    """Signal ramps to final + peak by the end of the ramp, then decays onto final."""
    time = numpy.linspace(0, 100e-6, 100001)
    signal = numpy.where(time < ramp, (final + peak) * time / ramp,
                         final + peak * numpy.exp(-(time - ramp) / tau))
    return time, signal


def test_overshoot_of_a_known_start():
    print("startup: 40 mV above 0.9 V at the end of a 10 us ramp, tau 4 us")
    time, signal = overshooting_start()
    figures = startup.measure(time, signal, 0.5, volts=True)
    assert figures["overshoot_mv"] == pytest.approx(40, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(40 / 0.9 / 10, rel=1e-3)
    assert figures["startup_us"] == pytest.approx(10 + 4 * math.log(40 / 4.5), rel=1e-3)


def test_overshoot_of_a_negative_signal_keeps_its_sign():
    print("startup: a current that starts towards -6 uA and passes it by 0.3 uA")
    time, signal = overshooting_start(final=-6e-6, peak=-0.3e-6)
    figures = startup.measure(time, signal, 0.5)
    assert figures["overshoot_pct"] == pytest.approx(5, rel=1e-3)
    assert "overshoot_mv" not in figures


@pytest.mark.parametrize("final", [0.9, -6e-6])
def test_a_start_without_overshoot_gives_zero(final):
    print(f"startup: exponential onto {final} from below, no overshoot")
    time = numpy.linspace(0, 100e-6, 100001)
    signal = final * (1 - numpy.exp(-time / 4e-6))
    figures = startup.measure(time, signal, 0.5, volts=True)
    assert figures["overshoot_pct"] == 0
    assert figures["overshoot_mv"] == 0


def test_a_small_overshoot_is_not_lost():
    print("startup: 0.2 mV above 0.9 V")
    time, signal = overshooting_start(peak=0.2e-3)
    assert startup.measure(time, signal, 0.5, volts=True)["overshoot_mv"] == pytest.approx(0.2, rel=1e-3)


def test_overshoot_counts_from_the_peak_window():
    print("startup: 40 mV at the first start, 10 mV after a dip at 50 us that returns at 56 us")
    time, signal = overshooting_start()
    after = time >= 50e-6
    signal[after] = 0.9 + 0.01 * numpy.exp(-(time[after] - 50e-6) / 2e-6)
    returned = (time >= 56e-6)
    signal[returned] = 0.9 + 0.005 * numpy.exp(-(time[returned] - 56e-6) / 2e-6)
    figures = startup.measure(time, signal, 0.5, start=56e-6, peak_from=50e-6, volts=True)
    assert figures["overshoot_mv"] == pytest.approx(10, rel=1e-3)
    assert figures["startup_us"] == pytest.approx(2 * math.log(5 / 4.5), rel=1e-3)
    figures = startup.measure(time, signal, 0.5, start=56e-6, volts=True)
    assert figures["overshoot_mv"] == pytest.approx(5, rel=1e-3)


@pytest.mark.parametrize("damage", ["nan", "short", "unequal"])
def test_startup_refuses_a_garbled_record(damage):
    time, signal = overshooting_start()
    if damage == "nan":
        signal[5000] = numpy.nan
    elif damage == "short":
        time, signal = time[:1], signal[:1]
    else:
        signal = signal[:-10]
    print(f"startup: garbled record ({damage})")
    with pytest.raises(ValueError):
        startup.measure(time, signal, 0.5, volts=True)


def test_startup_refuses_a_start_past_the_record():
    time, signal = overshooting_start()
    with pytest.raises(ValueError):
        startup.measure(time, signal, 0.5, start=200e-6)


def test_startup_script_prints_the_overshoot(raw_writer):
    time, signal = overshooting_start()
    path = raw_writer("start.raw", {"time": time, "v(signal)": signal})
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "startup.py"), path,
                             "--band", "0.5", "--volts"], capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["overshoot_mv"]) == pytest.approx(40, rel=1e-3)


def test_startup_script_exits_nonzero_on_a_truncated_file(raw_writer):
    time, signal = overshooting_start()
    path = raw_writer("cut.raw", {"time": time, "v(signal)": signal})
    data = open(path, "rb").read()
    with open(path, "wb") as handle:
        handle.write(data[:-1000])
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "startup.py"), path,
                             "--band", "0.5", "--volts"], capture_output=True, text=True)
    print(f"startup: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert " = " not in result.stdout
