# Model fit, deck handling and the compiled model against known answers
import math
import os
import subprocess
import sys

import numpy
import pytest

from measure import model_fit, rawfile, slew, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "model", "qfg_buffer.osdi")

KNOWN = {"offset": 0.0, "gm": 90e-6, "first_capacitance": 0.6e-12, "miller_capacitance": 2e-12,
         "zero_resistance": 12e3, "output_gm": 1.6e-3, "sink_share": 0.7, "quiescent_current": 64e-6,
         "rise_current": 8e-6, "fall_current": 6e-6}


def small_signal(frequency, params, load, drive):
    """Pin voltage of the model's linearised nodes for 1 V at vin or 1 A into the pin."""
    s = 2j * math.pi * numpy.asarray(frequency)
    gm, cx = params["gm"], params["first_capacitance"]
    cc, rz, gout = params["miller_capacitance"], params["zero_resistance"], params["output_gm"]
    pins = []
    for value in s:
        # nodal equations in x, comp and the pin
        matrix = numpy.array([
            [value * cx + 1 / rz, -1 / rz, -gm],
            [-1 / rz, 1 / rz + value * cc, -value * cc],
            [gout, -value * cc, value * (load + cc)]], dtype=complex)
        source = numpy.array([-gm, 0, 0] if drive == "input" else [0, 0, 1], dtype=complex)
        pins.append(numpy.linalg.solve(matrix, source)[2])
    return numpy.array(pins)


def analytic_curves(frequency, params):
    curves = {}
    for load, suffix in ((10e-12, "10"), (32e-12, "32")):
        follower = small_signal(frequency, params, load, "input")
        curves[f"t_{suffix}"] = follower / (1 - follower)
        curves[f"z_{suffix}"] = small_signal(frequency, params, load, "current")
    return curves


FREQUENCY = numpy.logspace(1, 9, 321)


# loop fit
def test_loop_fit_recovers_known_parameters():
    print("model_fit: loop gain and output impedance of known parameters, fit from the default start")
    measured = analytic_curves(FREQUENCY, KNOWN)
    start = dict(KNOWN, **{name: model_fit.START[name] for name in model_fit.LOOP_UNKNOWNS})
    fitted, rms, runs = model_fit.fit_loop(FREQUENCY, measured, lambda p: analytic_curves(FREQUENCY, p), start)
    print(f"model_fit: rms {rms:.2e} after {runs} runs, gm {fitted['gm'] * 1e6:.2f} uS")
    for name in model_fit.LOOP_UNKNOWNS:
        assert fitted[name] == pytest.approx(KNOWN[name], rel=0.01), name
    assert rms < 1e-3


def test_loop_error_grows_with_a_doubled_gm():
    measured = analytic_curves(FREQUENCY, KNOWN)
    same = model_fit.loop_error(analytic_curves(FREQUENCY, KNOWN), measured, FREQUENCY)
    doubled = model_fit.loop_error(analytic_curves(FREQUENCY, dict(KNOWN, gm=2 * KNOWN["gm"])), measured, FREQUENCY)
    print(f"model_fit: rms loop error {numpy.sqrt(numpy.mean(doubled ** 2)):.3f} with gm doubled")
    assert numpy.max(numpy.abs(same)) < 1e-12
    assert numpy.sqrt(numpy.mean(doubled ** 2)) > 0.3


def test_output_split_keeps_its_sum_and_side():
    source_gm, sink_gm = model_fit.split_output(KNOWN)
    assert source_gm + sink_gm == pytest.approx(KNOWN["output_gm"])
    assert sink_gm == pytest.approx(0.7 * 1.6e-3) and source_gm == pytest.approx(0.3 * 1.6e-3)
    values = model_fit.model_parameters(KNOWN)
    assert values["sink_gm"] > values["source_gm"]
    assert "output_gm" not in values and "sink_share" not in values


def loop_plot(frequency, curves):
    plot = {"frequency": numpy.asarray(frequency, dtype=complex)}
    plot.update({name: numpy.asarray(values, dtype=complex) for name, values in curves.items()})
    return plot


@pytest.mark.parametrize("damage", ["nan", "missing", "short", "zero"])
def test_loop_record_refuses_a_garbled_input(damage):
    curves = analytic_curves(FREQUENCY, KNOWN)
    if damage == "nan":
        curves["t_32"][100] = numpy.nan
    elif damage == "missing":
        del curves["z_10"]
    elif damage == "short":
        curves["z_32"] = curves["z_32"][:-5]
    else:
        curves["t_10"][50] = 0
    print(f"model_fit: loop record with damage {damage}")
    with pytest.raises((ValueError, rawfile.RawFileError)):
        model_fit.loop_curves(loop_plot(FREQUENCY, curves))


# step fit
def synthetic_steps(params, time=None):
    """Pin that ramps at current / Cmiller and then settles with a time constant set by the sink share."""
    if time is None:
        time = numpy.arange(0, 6.5e-6, 1e-9)
    out = numpy.full_like(time, 0.75)
    tau = 20e-9 * (1 + 2 * params["sink_share"])
    for start, initial, final, current in ((0.5e-6, 0.75, 1.05, params["rise_current"]),
                                           (3.5e-6, 1.05, 0.75, params["fall_current"])):
        rate = current / params["miller_capacitance"]
        ramp_end = start + (abs(final - initial) - 0.05) / rate
        after = time >= start
        ramp = numpy.minimum(time[after] - start, ramp_end - start) * rate
        settle = numpy.where(time[after] > ramp_end, 0.05 * (1 - numpy.exp(-(time[after] - ramp_end) / tau)), 0)
        out[after] = initial + numpy.sign(final - initial) * (ramp + settle)
    return time, out


def test_step_fit_recovers_known_currents():
    print("model_fit: step response with 8 uA rising, 6 uA falling, sink share 0.7")
    time, out = synthetic_steps(KNOWN)
    fitted, rms, runs = model_fit.fit_slew(time, out, synthetic_steps, dict(KNOWN, **{
        name: model_fit.START[name] for name in model_fit.SLEW_UNKNOWNS}))
    print(f"model_fit: rms {rms:.3g} mV after {runs} runs, rise {fitted['rise_current'] * 1e6:.3f} uA, "
          f"fall {fitted['fall_current'] * 1e6:.3f} uA")
    assert fitted["rise_current"] == pytest.approx(8e-6, rel=0.01)
    assert fitted["fall_current"] == pytest.approx(6e-6, rel=0.01)
    assert fitted["sink_share"] == pytest.approx(0.7, rel=0.02)


def test_step_fit_refuses_a_short_record():
    time, out = synthetic_steps(KNOWN, numpy.arange(0, 3e-6, 1e-9))
    with pytest.raises(ValueError):
        model_fit.fit_slew(time, out, synthetic_steps, KNOWN)


def test_step_fit_refuses_unequal_vectors():
    time, out = synthetic_steps(KNOWN)
    with pytest.raises(ValueError):
        model_fit.fit_slew(time, out[:-3], synthetic_steps, KNOWN)


# settling error
@pytest.mark.parametrize("model_ns, transistor_ns, expected", [(110, 100, 10), (90, 100, 10), (200, 100, 100),
                                                               (100, 200, 50)])
def test_settle_error_of_known_pairs(model_ns, transistor_ns, expected):
    assert model_fit.settle_error_pct(model_ns, transistor_ns) == pytest.approx(expected)


@pytest.mark.parametrize("model_ns, transistor_ns", [(100, 0), (100, -5), (math.nan, 100), (-1, 100)])
def test_settle_error_refuses_bad_times(model_ns, transistor_ns):
    with pytest.raises(ValueError):
        model_fit.settle_error_pct(model_ns, transistor_ns)


# kick train
def kick_train(taus, quiet=0.9, depth=0.05, drift=0.0):
    """Pin kicked once a microsecond from 2 us, each kick recovering with its own time constant."""
    time = numpy.arange(0, 2e-6 + len(taus) * 1e-6, 0.5e-9)
    out = numpy.full_like(time, quiet)
    phase = numpy.zeros_like(time)
    for number, tau in enumerate(taus):
        start = 2e-6 + number * 1e-6
        after = (time >= start) & (time < start + 1e-6)
        out[after] = quiet + drift * number - depth * numpy.exp(-(time[after] - start) / tau)
        phase[(time >= start) & (time < start + 0.88e-6)] = 1.8
    return time, out, phase


def test_kick_train_counts_the_kicks_that_fail():
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import model_kicks
    taus = [30e-9] * 6 + [200e-9, 30e-9]
    print(f"model_kicks: {len(taus)} kicks of 50 mV, one with tau 200 ns")
    figures = model_kicks.measure(*kick_train(taus))
    assert figures["kicks"] == 8
    assert figures["settle_worst_ns"] == pytest.approx(200 * math.log(50), rel=0.01)
    assert figures["settle_median_ns"] == pytest.approx(30 * math.log(50), rel=0.01)
    assert figures["settle_failures"] == 1
    assert figures["hold_error_worst_mv"] == pytest.approx(50 * math.exp(-3), rel=0.01)
    assert figures["hold_failures"] == 1
    assert figures["last_kick_settle_ns"] == pytest.approx(30 * math.log(50), rel=0.01)


def test_kick_train_shows_a_drift():
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import model_kicks
    figures = model_kicks.measure(*kick_train([30e-9] * 5, drift=0.2e-3))
    print(f"model_kicks: drift {figures['drift_mv']:.3f} mV over five kicks that each leave 0.2 mV")

    # the pin is read before each kick, so the last kick's step is not seen
    assert figures["drift_mv"] == pytest.approx(0.6, rel=0.01)


def test_kick_train_refuses_a_record_without_kicks():
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import model_kicks
    time, out, phase = kick_train([30e-9] * 3)
    with pytest.raises(ValueError):
        model_kicks.measure(time, out, numpy.zeros_like(phase))


def test_kick_train_script_fails_without_a_model_run(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_kicks.py"), str(tmp_path)],
                            capture_output=True, text=True)
    print(f"model_kicks: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert " = " not in result.stdout


# decks and logs
def test_figures_are_read_from_echo_and_meas_lines():
    log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "offset_mv = 0.123\n"
           "ugf_10p_hz          =  1.477227e+07\n"
           "pm_32p_deg = 71.7\npm_32p_deg = 72.5\n"
           "No. of Data Rows : 3468\n")
    found = spice.figures(log)
    print(f"spice: figures {found}")
    assert found == {"offset_mv": 0.123, "ugf_10p_hz": 1.477227e7, "pm_32p_deg": 72.5}


@pytest.mark.parametrize("line", ["Error: no such vector v(xdut.det)", "meas tran det_kick failed!",
                                  "doAnalyses: TRAN:  Timestep too small", "run simulation(s) aborted"])
def test_failures_are_found_in_a_log(line):
    assert spice.failures(f"Circuit: test\n{line}\nofs = 1\n") == [line]


def test_a_clean_log_has_no_failure():
    assert spice.failures("Circuit: test\nNote: Simulation executed from .control section\nload_pf = 32\n") == []


def test_body_strips_title_and_end(tmp_path):
    path = tmp_path / "deck.spice"
    path.write_text("* Title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n\n")
    text = spice.body(str(path))
    assert text == "r1 a 0 1k\n.control\nop\n.endc\n"
    deck = spice.compose("copy", [text])
    assert deck.splitlines()[0] == "* copy" and deck.splitlines()[-1] == ".end"
    extended = spice.before_last_endc(text, ["write x.raw v(a)"])
    assert extended.splitlines()[-2:] == ["write x.raw v(a)", ".endc"]


@pytest.mark.parametrize("text", ["r1 a 0 1k\n.end\n", "* Title\nr1 a 0 1k\n"])
def test_body_refuses_a_garbled_deck(tmp_path, text):
    path = tmp_path / "deck.spice"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.body(str(path))


def test_control_lines_need_an_endc():
    with pytest.raises(spice.SimulationError):
        spice.before_last_endc("r1 a 0 1k\n", ["op"])


def test_ngspice_run_returns_figures_and_fails_on_errors(tmp_path):
    print("spice: a divider, then a deck that measures a missing vector")
    deck = spice.compose("divider", ["v1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\n"
                                     "let half = v(b) * 1000\necho \"b_mv = $&half\"\n.endc\n"])
    assert spice.run(deck, "divider", str(tmp_path), expect=("b_mv",))["b_mv"] == pytest.approx(750)
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "divider", str(tmp_path), expect=("c_mv",))
    broken = spice.compose("broken", ["v1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\n"
                                      "meas tran top max v(nowhere)\necho \"top = $&top\"\n.endc\n"])
    with pytest.raises(spice.SimulationError):
        spice.run(broken, "broken", str(tmp_path))


def test_model_bench_refuses_to_run_outside_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model_bench.py")],
                            capture_output=True, text=True, env=environment)
    print(f"model_bench: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert " = " not in result.stdout


# the compiled model
@pytest.fixture
def model_folder(tmp_path, monkeypatch):
    if not os.path.exists(OSDI):
        pytest.fail(f"{OSDI} is missing: run make model first")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


def model_deck(name, params):
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import model_bench
    text = spice.body(os.path.join(ROOT, "model", f"{name}.spice"))
    return spice.compose(f"model {name}", [".param vdd=1.8\n", model_bench.wrapper(params), text])


def test_compiled_model_matches_its_equations(model_folder):
    print("model: loop gain and output impedance of the compiled model against its nodal equations")
    spice.run(model_deck("loop", KNOWN), "loop", str(model_folder), raws=["model_loop.raw"])
    frequency, curves = model_fit.loop_curves(rawfile.read(str(model_folder / "model_loop.raw")))
    expected = analytic_curves(frequency, KNOWN)
    inside = (frequency >= 1e4) & (frequency <= 3e8)
    for name in model_fit.LOOP_CURVES:
        ratio = curves[name][inside] / expected[name][inside]
        print(f"model: {name} worst gain error {numpy.max(numpy.abs(numpy.abs(ratio) - 1)):.2e}")
        assert numpy.allclose(ratio, 1, atol=0.01), name


def test_compiled_model_slews_at_its_current_limits(model_folder):
    print("model: 4 uA rising and 8 uA falling into 2 pF of Miller capacitance")

    # a strong output stage and a light x keep x still, so the pin moves at current / Cmiller
    params = dict(KNOWN, gm=1e-3, rise_current=4e-6, fall_current=8e-6, offset=3e-3, output_gm=16e-3,
                  first_capacitance=0.05e-12)
    spice.run(model_deck("slew", params), "slew", str(model_folder), raws=["model_slew.raw"])
    plot = rawfile.read(str(model_folder / "model_slew.raw"))
    time, out = rawfile.vector(plot, "time"), rawfile.vector(plot, "out")
    rise, fall = slew.step_times(time, rawfile.vector(plot, "input"))
    low, high = numpy.interp(rise, time, out), numpy.interp(fall, time, out)

    # take the middle fifth of each edge, past the start-up of x
    rise_rate, _ = slew.edge_rate(time, out, rise, low, high, fraction=0.4)
    fall_rate, _ = slew.edge_rate(time, out, fall, high, low, fraction=0.4)
    print(f"model: {rise_rate * 1e-6:.3f} V/us rising, {fall_rate * 1e-6:.3f} V/us falling")
    assert rise_rate * 1e-6 == pytest.approx(2.0, rel=0.03)
    assert fall_rate * 1e-6 == pytest.approx(4.0, rel=0.03)

    # the pin rests at the input plus the offset
    assert numpy.interp(0.45e-6, time, out) == pytest.approx(0.75 + 3e-3, abs=1e-6)
