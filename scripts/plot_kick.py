# Pin around a charge kick
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import kicks, rawfile


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the pin around the first charge kick")
    parser.add_argument("raw")
    parser.add_argument("png")
    parser.add_argument("--title", default="Pin after a 2 pF charge kick")
    args = parser.parse_args(argv)

    print(f"plot_kick: reading {args.raw}")
    plot = rawfile.read(args.raw)
    time = rawfile.vector(plot, "time")
    out = rawfile.vector(plot, "out")
    windows = kicks.dump_windows(time, rawfile.vector(plot, "phase"))
    start = windows[0][0]
    quiet = kicks.quiet_value(time, out, start)

    # plot the first kick and the band
    shown = (time >= start - 200e-9) & (time <= start + 1000e-9)
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.plot((time[shown] - start) * 1e9, (out[shown] - quiet) * 1e3, color="tab:blue")
    axis.axhspan(-1, 1, color="tab:green", alpha=0.2, label="1 mV band")
    axis.axvline(600, color="tab:red", linestyle="--", label="600 ns")
    axis.set_xlabel("time after the dump starts (ns)")
    axis.set_ylabel(f"pin - {quiet:.4f} V (mV)")
    axis.set_title(args.title)
    axis.legend(loc="lower right")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_kick: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
