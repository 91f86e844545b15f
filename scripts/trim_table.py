# Trim code table and filter time constant
import argparse
import math
import os
import subprocess
import sys
import tomllib

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import rawfile  # noqa: E402

COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
CIRCUITS = ["bias_gen", "bandgap_ota", "bandgap"]
PASSIVES = {"low": "res_low__cap_low", "high": "res_high__cap_high", "nom": "res_typical__cap_typical"}
STEPS = {"up": (0, 15), "down": (15, 0)}
STEP_AT_US = 5
STOP_US = 200


def corners():
    """The sign-off corners, from the locked limits."""
    with open(os.path.join(ROOT, "signoff", "klorefbuffer.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


def header(corner):
    process = corner["process"]
    passives = corner.get("res", "nom")
    continuous = os.path.join(COMBINED, "continuous")
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{passives}.spice",
        f".include {continuous}/parameters_cap_{passives}.spice",
    ]
    lines += [f".include {continuous}/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{PASSIVES[passives]}.spice",
        f".include {COMBINED}/rescap/{PASSIVES[passives]}__lin.spice",
        ".option reltol=1e-4",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".include {os.path.join(ROOT, 'circuits', name + '.spice')}" for name in CIRCUITS]
    return lines


def bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def circuit(trim_sources):
    lines = [
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 ib_ota ib_amp ib_vb ib_tmr bias_gen",
        "xamp_diode ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xvb_diode ib_vb ib_vb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xtmr_diode ib_tmr ib_tmr 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "rhold 0 hold 1k",
    ]
    for bit, source in zip((3, 2, 1, 0), trim_sources):
        lines.append(f"vtrim{bit} trim{bit}_in 0 {source}")
        lines.append(f"rtrim{bit} trim{bit}_in trim{bit} 1k")
    lines.append("xdut vdd 0 ib_ota hold trim3 trim2 trim1 trim0 vbg ready bandgap")
    return lines


def table_deck(corner):
    vdd = corner["vdd"]
    lines = ["* Trim code table"] + header(corner) + circuit(["dc 0"] * 4)
    lines += [".control", "save v(vbg)"]
    for code in range(16):
        for bit, level in zip((3, 2, 1, 0), bits(code)):
            lines.append(f"alter vtrim{bit} dc = {vdd * level}")
        lines += ["op", "let vbg_code = v(vbg)", f'echo "code {code:04b} $&vbg_code"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(corner, start, stop, raw):
    vdd = corner["vdd"]
    sources = []
    for before, after in zip(bits(start), bits(stop)):
        sources.append(f"pwl(0 {vdd * before} {STEP_AT_US}u {vdd * before} {STEP_AT_US}.002u {vdd * after})")
    lines = ["* Trim code step"] + header(corner) + circuit(sources)
    lines += [".control", "save v(vbg)", f"tran 20n {STOP_US}u 0 100n", f"write {raw} v(vbg)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, HOME=folder))
    text = open(os.path.join(folder, name + ".log")).read()
    if result.returncode != 0 or "error" in text.lower():
        raise SystemExit(f"trim_table: ngspice failed on {name}, see {folder}/{name}.log")
    return text


def read_table(text):
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "code":
            table[int(fields[1], 2)] = float(fields[2])
    if sorted(table) != list(range(16)):
        raise SystemExit(f"trim_table: {len(table)} of 16 codes read from the operating points")
    return table


def time_constant(raw, lsb):
    """Return the 63.2% time and the time to within 0.1 LSB after the step, in us."""
    vectors = rawfile.read(raw)
    time = vectors["time"] * 1e6
    vbg = vectors["v(vbg)"]
    before = vbg[time < STEP_AT_US][-1]
    final = vbg[-1]
    after = time > STEP_AT_US
    time, vbg = time[after] - STEP_AT_US, vbg[after]

    # interpolate the 1 - 1/e crossing
    level = before + (final - before) * (1 - math.exp(-1))
    progress = (vbg - level) * numpy.sign(final - before)
    index = int(numpy.argmax(progress >= 0))
    if progress[index] < 0 or index == 0:
        raise SystemExit(f"trim_table: {raw} never crosses 63.2% of the step")
    fraction = -progress[index - 1] / (progress[index] - progress[index - 1])
    tau = time[index - 1] + fraction * (time[index] - time[index - 1])

    # last time outside 0.1 LSB of the final value
    outside = numpy.nonzero(numpy.abs(vbg - final) > 0.1 * lsb)[0]
    settle = time[outside[-1] + 1] if len(outside) else 0.0
    return tau, settle, abs(final - before)


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate all 16 trim codes and the filter's code step")
    parser.add_argument("--out", default=os.path.join(ROOT, "tests", "cases", "trim_table.txt"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "trim_table"))
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_hot",
                        help="corners of the code step, comma separated; the table is read at tt")
    args = parser.parse_args(argv)
    known = corners()

    # read every code at tt
    print("trim_table: operating points of the 16 codes at tt", flush=True)
    table = read_table(run(args.work, "table_tt", table_deck(known["tt"])))
    lsb = (table[15] - table[0]) / 15
    steps = numpy.diff([table[code] for code in range(16)])
    if numpy.any(steps <= 0):
        raise SystemExit("trim_table: vbg does not rise with the code")

    # time each full-range step
    constants = []
    for name in args.corners.split(","):
        for direction, (start, stop) in STEPS.items():
            print(f"trim_table: code step {direction} at {name}", flush=True)
            raw = f"step_{name}_{direction}.raw"
            run(args.work, f"step_{name}_{direction}", step_deck(known[name], start, stop, raw))
            tau, settle, size = time_constant(os.path.join(args.work, raw), lsb)
            constants.append((name, direction, tau, settle, size))
            print(f"trim_table: {name} {direction}: tau {tau:.2f} us, within 0.1 LSB after {settle:.1f} us",
                  flush=True)

    # write the table
    lines = [
        "# Generated by scripts/trim_table.py, do not edit. Remake it with: python3 scripts/trim_table.py",
        f"# bias_gen and bandgap schematics at commit {commit()}, kit models from $PDK_ROOT, ngspice -b",
        "# code, vbg in V at the operating point at tt (1.8 V, 27 C), hold low",
    ]
    lines += [f"code {code:04b} {table[code]:.6f}" for code in range(16)]
    lines += [
        f"# mean step {lsb * 1e3:.3f} mV, smallest {steps.min() * 1e3:.3f} mV, largest {steps.max() * 1e3:.3f} mV",
        f"# code steps 0000 to 1111 (up) and back (down) at {STEP_AT_US} us, hold low",
        "# time constant in us (63.2% point), time to within 0.1 LSB in us, step in mV, corner, direction",
    ]
    lines += [f"tau {tau:.3f} {settle:.2f} {size * 1e3:.2f} {name} {direction}"
              for name, direction, tau, settle, size in constants]
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"trim_table: wrote {os.path.relpath(args.out, ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
