# ngspice decks and runs
import os
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|\bfailed\b|simulation\(s\) aborted|timestep too small|singular matrix",
                     re.IGNORECASE)


class SimulationError(Exception):
    pass


def body(path):
    """A deck without its title line and its .end card, ready to follow other lines."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{path} does not begin with a title line")
    kept = lines[1:]
    while kept and kept[-1].strip() == "":
        kept.pop()
    if not kept or kept[-1].strip().lower() != ".end":
        raise SimulationError(f"{path} does not end with .end")
    return "\n".join(kept[:-1]) + "\n"


def compose(title, parts):
    """One deck from a title and text parts, closed with .end."""
    text = f"* {title}\n" + "".join(part if part.endswith("\n") else part + "\n" for part in parts)
    return text + ".end\n"


def before_last_endc(text, lines):
    """Insert control lines before the last .endc of a deck body."""
    position = text.lower().rfind("\n.endc")
    if position < 0:
        raise SimulationError("the deck has no .endc to extend")
    return text[:position + 1] + "".join(line + "\n" for line in lines) + text[position + 1:]


def figures(log):
    """Every "name = number" line of an ngspice log, the last value of each name."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def run(deck, name, folder, expect=(), raws=()):
    """Run one deck in batch mode in folder and return its figures.

    Fails on a non-zero exit, on any error line in the log, on a missing
    figure of expect and on a missing raw file of raws.
    """
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    for raw in raws:
        if os.path.exists(os.path.join(folder, raw)):
            os.remove(os.path.join(folder, raw))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)

    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    bad = failures(log)
    if bad:
        raise SimulationError(f"{name}: {bad[0]}")
    found = figures(log)
    missing = [figure for figure in expect if figure not in found]
    if missing:
        raise SimulationError(f"{name}: no {', '.join(missing)} in the log")
    for raw in raws:
        if not os.path.exists(os.path.join(folder, raw)):
            raise SimulationError(f"{name}: no {raw} written")
    return found
