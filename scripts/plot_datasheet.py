# Datasheet curves from a sign-off run
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import kicks, rawfile, slew

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def raw(run, bench, corner):
    return rawfile.read(os.path.join(run, "spec", bench, corner, f"{bench}.raw"))


def printed(run, bench, corner, name):
    """A figure that the deck printed as NAME = VALUE in its log."""
    path = os.path.join(run, "spec", bench, corner, "run.log")
    for line in open(path):
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise ValueError(f"{path} prints no {name}")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path}")


def plot_reference(run, folder):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    # ss_cold and ss_hot sweep the same process and supply, so one curve stands for both
    for corner, label in (("tt", "tt, 1.80 V"), ("ss_cold", "ss, 1.62 V"), ("ff_hot", "ff, 1.98 V")):
        plot = raw(run, "bandgap_tc", corner)
        axis.plot(rawfile.vector(plot, "temp-sweep"), rawfile.vector(plot, "vbg") * 1e3, label=label)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("vbg (mV)")
    axis.set_title("Bandgap output at mid code, schematic")
    axis.legend()
    axis.grid(True, alpha=0.3)
    save(figure, os.path.join(folder, "bandgap_tc.png"))


def plot_slew(run, folder):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in ("tt", "ss_cold"):
        plot = raw(run, "buffer_slew", corner)
        time = rawfile.vector(plot, "time")
        out = rawfile.vector(plot, "out")
        _, fall = slew.step_times(time, rawfile.vector(plot, "input"))
        shown = (time >= fall - 50e-9) & (time <= fall + 400e-9)
        line, = axis.plot((time[shown] - fall) * 1e9, out[shown], label=f"{corner} falling edge")

        # draw the slope that the quiescent sink current alone would give
        limit = printed(run, "buffer_slew", corner, "sink_limit_v_us")
        start = float(numpy.interp(fall, time, out))
        span = numpy.linspace(0, 0.3 / limit * 1e3, 20)
        axis.plot(span, start - limit * span * 1e-3, linestyle="--", color=line.get_color(),
                  label=f"{corner} quiescent sink limit")
    axis.set_xlabel("time after the input step (ns)")
    axis.set_ylabel("pin (V)")
    axis.set_title("Falling step into 32 pF, extracted buffer")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, os.path.join(folder, "buffer_slew.png"))


def first_kick(plot, before, after):
    """Time from the first dump in ns and the pin's error from its quiet value in mV, around that dump."""
    time = rawfile.vector(plot, "time")
    out = rawfile.vector(plot, "out")
    start = kicks.dump_windows(time, rawfile.vector(plot, "phase"))[0][0]
    quiet = kicks.quiet_value(time, out, start)
    shown = (time >= start - before) & (time <= start + after)
    return (time[shown] - start) * 1e9, (out[shown] - quiet) * 1e3


def plot_kick(run, folder):
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(6, 5.5), dpi=100, sharex=True)
    for corner in CORNERS:
        elapsed, error = first_kick(raw(run, "buffer_kick", corner), 100e-9, 900e-9)
        whole.plot(elapsed, error, label=corner)
        detail.plot(elapsed, error, label=corner)

    # show the whole excursion above and the 1 mV band below
    whole.set_ylabel("pin error (mV)")
    whole.set_title("Pin after a 2 pF charge kick, extracted buffer")
    whole.legend(fontsize=8, ncol=2)
    whole.grid(True, alpha=0.3)
    detail.axhspan(-1, 1, color="tab:green", alpha=0.2, label="1 mV band")
    detail.axvline(600, color="tab:red", linestyle="--", label="600 ns")
    detail.set_ylim(-5, 5)
    detail.set_xlabel("time after the dump starts (ns)")
    detail.set_ylabel("pin error (mV)")
    detail.grid(True, alpha=0.3)
    save(figure, os.path.join(folder, "buffer_kick.png"))


def plot_rejection(run, folder):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in CORNERS:
        plot = raw(run, "psrr", corner)
        frequency = numpy.real(rawfile.vector(plot, "frequency"))
        supply = rawfile.vector(plot, "vdd")
        line, = axis.semilogx(frequency, -20 * numpy.log10(numpy.abs(rawfile.vector(plot, "vref") / supply)),
                              label=f"{corner} pin")
        axis.semilogx(frequency, -20 * numpy.log10(numpy.abs(rawfile.vector(plot, "xdut.vbg") / supply)),
                      linestyle=":", color=line.get_color(), label=f"{corner} vbg")
    axis.axhline(45, color="tab:red", linestyle="--", label="45 dB row")
    axis.axvline(1e4, color="tab:gray", linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title("Supply rejection, schematic with the extracted buffer")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, os.path.join(folder, "supply_rejection.png"))


def plot_model(run, folder):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.5), dpi=100, sharey=True)
    for axis, corner in zip(axes, ("tt", "ss_hot")):
        for name, label, style in (("buffer_kick", "transistors, extracted", "-"), ("model_kick", "model", "--")):
            plot = rawfile.read(os.path.join(run, "spec", "model", corner, f"{name}.raw"))
            axis.plot(*first_kick(plot, 50e-9, 400e-9), style, label=label)
        axis.axhspan(-1, 1, color="tab:green", alpha=0.2)
        axis.set_ylim(-5, 5)
        axis.set_title(corner)
        axis.set_xlabel("time after the dump starts (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("pin error (mV)")
    axes[0].legend(fontsize=8)
    save(figure, os.path.join(folder, "model_kick.png"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the datasheet's curves from a signoff run folder")
    parser.add_argument("run", help="for example build/signoff/klorefbuffer")
    parser.add_argument("folder", help="where the PNG files go")
    args = parser.parse_args(argv)

    os.makedirs(args.folder, exist_ok=True)
    plot_reference(args.run, args.folder)
    plot_slew(args.run, args.folder)
    plot_kick(args.run, args.folder)
    plot_rejection(args.run, args.folder)
    plot_model(args.run, args.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
