# Run time of every bench run
import argparse
import glob
import os
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wall time of each ngspice run under a signoff output folder")
    parser.add_argument("folder", help="for example build/signoff")
    args = parser.parse_args(argv)

    # time each run from its command file to the end of its log
    rows = []
    for command in sorted(glob.glob(os.path.join(args.folder, "*", "spec", "*", "*", "run.log.cmd"))):
        run = os.path.dirname(command)
        log = os.path.join(run, "run.log")
        if not os.path.exists(log):
            print(f"run_times: {run} has no run.log", file=sys.stderr)
            return 1
        parts = run.split(os.sep)
        rows.append((parts[-4], parts[-2], parts[-1], os.path.getmtime(log) - os.path.getmtime(command)))
    if not rows:
        print(f"run_times: no bench run under {args.folder}", file=sys.stderr)
        return 1

    print(f"{'configuration':<16} {'bench':<18} {'run':<22} {'seconds':>8}")
    for configuration, bench, run, seconds in rows:
        print(f"{configuration:<16} {bench:<18} {run:<22} {seconds:8.1f}")
    total = sum(row[3] for row in rows)
    print(f"run_times: {len(rows)} runs, {total:.0f} s of simulation in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
