# Shared command-line handling
import sys

from measure import rawfile


def load(tool, name):
    """Read a raw file from the run folder, saying which."""
    path = rawfile.run_path(name)
    print(f"{tool}: reading {path}", file=sys.stderr)
    return rawfile.read(path)


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(tool, main):
    """Run main and exit non-zero, printing no figure, on a bad record."""
    try:
        sys.exit(main())
    except (rawfile.RawFileError, ValueError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        sys.exit(1)
