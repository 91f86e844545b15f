# Long kick train on the fitted model
import argparse
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import edges, rawfile, report, settle, spice  # noqa: E402

LIMIT_NS = 600.0
LIMIT_MV = 1.0


def measure(time, out, phase):
    """Settling and pin error of every kick, and the drift of the pin's value before each kick."""
    windows, quiet, settles = settle.kick_settles(time, out, phase, LIMIT_MV * 1e-3)
    settles = numpy.array(settles) * 1e9
    errors = numpy.array([abs(edges.value_at(time, out, start + LIMIT_NS * 1e-9) - quiet)
                          for start, _ in windows]) * 1e3
    before = numpy.array([edges.value_at(time, out, start - 10e-9) for start, _ in windows])
    return {
        "kicks": len(windows),
        "settle_worst_ns": float(settles.max()),
        "settle_median_ns": float(numpy.median(settles)),
        "settle_failures": int(numpy.count_nonzero(settles > LIMIT_NS)),
        "hold_error_worst_mv": float(errors.max()),
        "hold_failures": int(numpy.count_nonzero(errors > LIMIT_MV)),
        "drift_mv": float((before.max() - before.min()) * 1e3),
        "last_kick_settle_ns": float(settles[-1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kick train on the model fitted by the model bench")
    parser.add_argument("folder", help="a model bench run folder, with header.spice and model_parameters.spice")
    args = parser.parse_args(argv)

    folder = os.path.abspath(args.folder)
    header = os.path.join(folder, "header.spice")
    parameters = os.path.join(folder, "model_parameters.spice")
    for path in (header, parameters):
        if not os.path.exists(path):
            raise spice.SimulationError(f"{path} is missing: run the model bench at this corner first")

    # use the start-up file of the signoff run, which loads the model
    os.environ["SPICE_USERINIT_DIR"] = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(folder))),
                                                    "spice")
    with open(parameters) as handle:
        model = handle.read()
    deck = spice.compose("model kick train", [f".include {header}\n", model,
                                              spice.body(os.path.join(ROOT, "model", "kick_train.spice"))])
    print(f"model_kicks: running 1000 kicks in {folder}", file=sys.stderr)
    spice.run(deck, "model_kick_train", folder, raws=["model_kick_train.raw"])

    plot = rawfile.read(os.path.join(folder, "model_kick_train.raw"))
    figures = measure(*(rawfile.vector(plot, name) for name in ("time", "out", "phase")))
    report.emit(figures)
    if figures["kicks"] != 1000:
        raise ValueError(f"{figures['kicks']} kicks in the record, 1000 expected")
    return 0


if __name__ == "__main__":
    try:
        report.run("model_kicks", main)
    except spice.SimulationError as error:
        print(f"model_kicks: {error}", file=sys.stderr)
        sys.exit(1)
