# Fit and check of the buffer's Verilog-A model
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import model_fit, rawfile, settle, slew, spice  # noqa: E402

BENCHES = os.path.join(ROOT, "benches")
MODEL = os.path.join(ROOT, "model")
PARAMETER_FILE = "model_parameters.spice"


def say(message):
    print(f"model: {message}", file=sys.stderr)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError(f"{', '.join(missing)} not set: run this through signoff")
    return {name: os.environ[name] for name in names}


def wrapper(params):
    """The model as a subcircuit with the buffer's name and ports, so a deck can swap it in."""
    values = " ".join(f"{name}={value:.9g}" for name, value in model_fit.model_parameters(params).items())
    return (".subckt qfg_buffer vdd vss vin vout ib_amp ib_vb hold\n"
            "nmodel vdd vss vin vout ib_amp ib_vb hold qfg_buffer_model\n"
            ".ends qfg_buffer\n"
            f".model qfg_buffer_model qfg_buffer {values}\n")


class Bench:
    def __init__(self, env):
        self.folder = env["SIGNOFF_DIR"]
        self.header = f".include {env['SIGNOFF_HEADER']}\n"
        self.netlist = f".include {env['SIGNOFF_NETLIST']}\n"
        self.vdd = f".param vdd={env['SIGNOFF_VDD']}\n"
        self.runs = 0
        self.seconds = 0.0

    def run(self, deck, name, expect=(), raws=()):
        started = time.time()
        try:
            return spice.run(deck, name, self.folder, expect, raws)
        finally:
            self.runs += 1
            self.seconds += time.time() - started

    def transistors(self, bench, extra=None, expect=(), raws=()):
        """One of the project's buffer benches on the configured netlists."""
        say(f"running {bench} on the transistors")
        text = spice.body(os.path.join(BENCHES, f"{bench}.spice"))
        if extra:
            text = spice.before_last_endc(text, extra)
        deck = spice.compose(f"{bench} on the transistors", [self.header, self.netlist, text])
        return self.run(deck, bench, expect, raws)

    def model(self, deck_name, params, with_kit=False, raw=None):
        text = spice.body(os.path.join(MODEL, f"{deck_name}.spice"))
        parts = [self.header] if with_kit else [self.vdd]
        deck = spice.compose(f"model {deck_name}", parts + [wrapper(params), text])
        self.run(deck, f"model_{deck_name}", raws=[raw])
        return rawfile.read(os.path.join(self.folder, raw))


def main():
    env = environment()
    bench = Bench(env)
    say(f"corner {env['SIGNOFF_CORNER']}, working in {bench.folder}")

    # run the buffer benches on the transistors
    slew_figures = bench.transistors("buffer_slew", expect=("sink_limit_v_us", "load_pf"), raws=["buffer_slew.raw"])
    loop_lines = ["setplot ac3", "let z_10 = ac2.v(out_10)", "let z_32 = ac2.v(out_32)",
                  "write buffer_loop_curves.raw t_10 t_32 z_10 z_32"]
    loop_figures = bench.transistors("buffer_loop", loop_lines, expect=("pm_10p_deg", "pm_32p_deg", "ugf_mhz"),
                                     raws=["buffer_loop_curves.raw"])
    offset_figures = bench.transistors("buffer_offset", expect=("offset_mv",))

    # read the transistors' records
    slew_plot = rawfile.read(os.path.join(bench.folder, "buffer_slew.raw"))
    slew_time = rawfile.vector(slew_plot, "time")
    slew_out = rawfile.vector(slew_plot, "out")
    transistor_slew = slew.measure(slew_time, rawfile.vector(slew_plot, "input"), slew_out)
    frequency, curves = model_fit.loop_curves(rawfile.read(os.path.join(bench.folder, "buffer_loop_curves.raw")))

    # take the offset and the quiescent current as measured
    params = dict(model_fit.START)
    params["offset"] = offset_figures["offset_mv"] * 1e-3
    params["quiescent_current"] = slew_figures["sink_limit_v_us"] * slew_figures["load_pf"] * 1e-6
    params["miller_capacitance"] = model_fit.MILLER_CAPACITANCE
    if not params["quiescent_current"] > 0:
        raise ValueError(f"the quiescent sink current is {params['quiescent_current']} A")

    # fit the small-signal parameters
    say("fitting the loop gain and output impedance")

    def simulate_loop(trial):
        plot = bench.model("loop", trial, raw="model_loop.raw")
        model_frequency, model_curves = model_fit.loop_curves(plot)
        if model_frequency.shape != frequency.shape or not (abs(model_frequency / frequency - 1) < 1e-6).all():
            raise ValueError("the model's loop record has other frequencies")
        return model_curves
    params, loop_rms, loop_runs = model_fit.fit_loop(frequency, curves, simulate_loop, params)

    # fit the large-signal parameters
    say("fitting the step response")

    def simulate_slew(trial):
        plot = bench.model("slew", trial, raw="model_slew.raw")
        return rawfile.vector(plot, "time"), rawfile.vector(plot, "out")
    params, slew_rms, slew_runs = model_fit.fit_slew(slew_time, slew_out, simulate_slew, params)
    plot = bench.model("slew", params, raw="model_slew.raw")
    model_slew = slew.measure(*(rawfile.vector(plot, name) for name in ("time", "input", "out")))

    # keep the fitted model for other decks
    with open(os.path.join(bench.folder, PARAMETER_FILE), "w") as handle:
        handle.write(f"* Fitted model of qfg_buffer at {env['SIGNOFF_CORNER']}, generated by scripts/model_bench.py\n")
        handle.write(wrapper(params))

    # kick the model and the transistors
    say("kicking the model")
    kick_plot = bench.model("kick", params, with_kit=True, raw="model_kick.raw")
    model_kick = settle.measure(*(rawfile.vector(kick_plot, name) for name in ("time", "out", "phase")))
    bench.transistors("buffer_kick", expect=("load_pf",), raws=["buffer_kick.raw"])
    kick_plot = rawfile.read(os.path.join(bench.folder, "buffer_kick.raw"))
    transistor_kick = settle.measure(*(rawfile.vector(kick_plot, name) for name in ("time", "out", "phase")))
    error = model_fit.settle_error_pct(model_kick["settle_ns"], transistor_kick["settle_ns"])
    say(f"{bench.runs} ngspice runs in {bench.seconds:.1f} s, {loop_runs} for the loop fit and "
        f"{slew_runs} for the step fit")

    # report
    source_gm, sink_gm = model_fit.split_output(params)
    figures = {
        "settle_error_pct": error,
        "model_settle_ns": model_kick["settle_ns"],
        "transistor_settle_ns": transistor_kick["settle_ns"],
        "model_offset_mv": params["offset"] * 1e3,
        "model_gm_us": params["gm"] * 1e6,
        "model_rise_ua": params["rise_current"] * 1e6,
        "model_fall_ua": params["fall_current"] * 1e6,
        "model_first_ff": params["first_capacitance"] * 1e15,
        "model_zero_kohm": params["zero_resistance"] * 1e-3,
        "model_source_gm_us": source_gm * 1e6,
        "model_sink_gm_us": sink_gm * 1e6,
        "model_quiescent_ua": params["quiescent_current"] * 1e6,
        "model_loop_fit_pct": loop_rms * 100,
        "model_step_fit_mv": slew_rms,
        "model_slew_rise_v_us": model_slew["slew_rise_v_us"],
        "model_slew_fall_v_us": model_slew["slew_fall_v_us"],
        "transistor_slew_rise_v_us": transistor_slew["slew_rise_v_us"],
        "transistor_slew_fall_v_us": transistor_slew["slew_fall_v_us"],
        "transistor_pm_32p_deg": loop_figures["pm_32p_deg"],
        "transistor_ugf_mhz": loop_figures["ugf_mhz"],
        "model_runs": bench.runs,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, rawfile.RawFileError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
