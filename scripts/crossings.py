# Crossing corners outside sign-off
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# process, supply, temperature, resistor and capacitor corner of each crossing
CROSSINGS = {
    "ff_1v62_hot": ("ff", 1.62, 125, "low"),
    "ff_1v98_cold": ("ff", 1.98, -40, "low"),
    "tt_passives_low": ("tt", 1.80, 27, "low"),
    "tt_passives_high": ("tt", 1.80, 27, "high"),
    "ss_passives_low": ("ss", 1.62, -40, "low"),
}

RESCAP = {"low": "res_low__cap_low", "high": "res_high__cap_high", "nom": "res_typical__cap_typical"}


def retarget(deck, process, vdd, temp, passives):
    """Rewrite the corner lines of a deck that signoff wrote at tt."""
    deck = deck.replace("parameters_fet_tt", f"parameters_fet_{process}")
    deck = deck.replace("corners/tt.spice", f"corners/{process}.spice")
    deck = deck.replace("corners/tt/", f"corners/{process}/")
    deck = deck.replace("parameters_res_nom", f"parameters_res_{passives}")
    deck = deck.replace("parameters_cap_nom", f"parameters_cap_{passives}")
    deck = deck.replace(RESCAP["nom"], RESCAP[passives])
    deck = re.sub(r"^\.param vdd=\S+", f".param vdd={vdd}", deck, flags=re.M)
    deck = re.sub(r"^\.temp \S+", f".temp {temp}", deck, flags=re.M)
    return deck


def bench_post(bench):
    """The post script that the sign-off configuration gives the bench, if any."""
    with open(os.path.join(ROOT, "signoff", "klorefbuffer.toml"), "rb") as handle:
        configuration = tomllib.load(handle)
    for entry in configuration.get("bench", []):
        if entry["name"] == bench:
            return entry.get("post")
    raise SystemExit(f"crossings: no bench named {bench} in the configuration")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench at the crossing corners")
    parser.add_argument("bench")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    args = parser.parse_args(argv)
    post_command = bench_post(args.bench)

    # write the tt deck through signoff
    base = os.path.join(args.out, args.bench, "tt")
    subprocess.run(["signoff", "sim", "-j", "1", "--out", base, "signoff/klorefbuffer.toml", args.bench,
                    "--corner", "tt"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    source = os.path.join(base, "spec", args.bench, "tt")
    deck = open(os.path.join(source, "run.sp")).read()

    failed = False
    for name, (process, vdd, temp, passives) in CROSSINGS.items():
        folder = os.path.join(args.out, args.bench, name)
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        shutil.copy(os.path.join(source, "cells.spice"), folder)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(retarget(deck, process, vdd, temp, passives))
        print(f"crossings: {args.bench} at {name}", flush=True)
        with open(os.path.join(folder, "run.log"), "w") as log:
            run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        lines = open(os.path.join(folder, "run.log")).read().splitlines()
        figures = [line.strip() for line in lines if re.match(r"^\s*\w+\s+=\s+[-+0-9.eE]+\s*$", line)]
        if run.returncode != 0 or any("error" in line.lower() for line in lines):
            failed = True
            figures.append("ngspice reported an error, see run.log")
        if post_command:
            post = subprocess.run(post_command.split(), cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=folder),
                                  capture_output=True, text=True)
            figures += post.stdout.split("\n")
            if post.returncode != 0:
                failed = True
                figures.append(f"post script failed: {post.stderr.strip()}")
        for figure in filter(None, figures):
            print(f"  {name}: {figure}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
