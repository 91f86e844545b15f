# ngspice raw file reader
import os

import numpy


class RawFileError(Exception):
    pass


def read(path):
    """Return the first plot of an ngspice raw file as {name: array}."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from error
    return parse(data, path)


def parse(data, source="raw data"):
    header = {}
    names = []
    position = 0

    # read the header lines up to the data marker
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{source}: header ends before the data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            mode = key
            break
        if key == "variables":
            count = _header_int(header, "no. variables", source)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{source}: variable list is cut short")
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{source}: garbled variable line {fields}")
                names.append(fields[1])
            continue
        header[key] = value.strip()

    count = _header_int(header, "no. variables", source)
    points = _header_int(header, "no. points", source)
    if len(names) != count:
        raise RawFileError(f"{source}: {len(names)} variables listed, {count} declared")
    flags = header.get("flags", "real").lower()
    complex_data = "complex" in flags

    if mode == "binary":
        values = _binary_values(data[position:], count, points, complex_data, source)
    else:
        values = _ascii_values(data[position:], count, points, complex_data, source)
    return {name: values[:, index] for index, name in enumerate(names)}


def _header_int(header, key, source):
    try:
        return int(header[key])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{source}: header has no valid '{key}'") from error


def _binary_values(body, count, points, complex_data, source):
    width = 16 if complex_data else 8
    expected = count * points * width
    if len(body) < expected:
        raise RawFileError(f"{source}: {len(body)} bytes of data, {expected} expected (truncated)")
    flat = numpy.frombuffer(body[:expected], dtype="<f8")
    if complex_data:
        flat = flat[0::2] + 1j * flat[1::2]
    return flat.reshape(points, count).copy()


def _ascii_values(body, count, points, complex_data, source):
    tokens = body.decode("ascii", "replace").split()
    per_point = count + 1
    if len(tokens) < points * per_point:
        raise RawFileError(f"{source}: {len(tokens)} values, {points * per_point} expected (truncated)")
    dtype = complex if complex_data else float
    values = numpy.empty((points, count), dtype=dtype)
    for point in range(points):
        row = tokens[point * per_point:(point + 1) * per_point]
        if int(row[0]) != point:
            raise RawFileError(f"{source}: point {row[0]} where {point} was expected")
        for index, token in enumerate(row[1:]):
            try:
                if complex_data:
                    real, imaginary = token.split(",")
                    values[point, index] = complex(float(real), float(imaginary))
                else:
                    values[point, index] = float(token)
            except ValueError as error:
                raise RawFileError(f"{source}: unreadable value {token!r}") from error
    return values


def vector(plot, name):
    """Look a vector up as NAME, v(NAME) or i(NAME)."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in plot:
            values = plot[key]
            if not numpy.all(numpy.isfinite(values)):
                raise RawFileError(f"vector {name} holds non-finite values")
            return values
    raise RawFileError(f"no vector {name} among {sorted(plot)}")


def run_path(name):
    """A raw file's path in the run folder that signoff gives."""
    if os.path.isabs(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
