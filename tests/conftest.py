# Test set-up
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)


def write_raw(path, vectors, binary=True):
    """Write vectors as one real ngspice plot; the first vector is the scale."""
    names = list(vectors)
    columns = numpy.column_stack([numpy.asarray(vectors[name], dtype=float) for name in names])
    lines = [
        "Title: test data",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {columns.shape[0]}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(columns.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for point, row in enumerate(columns):
                handle.write(f" {point}\t{row[0]:.15e}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value:.15e}\n".encode())
    return path


@pytest.fixture
def raw_writer(tmp_path):
    def write(name, vectors, binary=True):
        return write_raw(str(tmp_path / name), vectors, binary)
    return write
