"""ngspice raw file reader"""
import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, truncated or garbled."""


def read_raw(path, plot=None):
    """Return the vectors of the last plot, or of the plot named plot, keyed by lower-case name."""
    try:
        with open(path, "rb") as file:
            data = file.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None
    plots = read_plots(data, path)
    if plot is None:
        return plots[-1][1]
    for name, vectors in plots:
        if name.lower() == plot.lower():
            return vectors
    found = ", ".join(repr(name) for name, _ in plots)
    raise RawFileError(f"{path}: no plot named {plot!r} (found {found})")


def read_plots(data, path="raw file"):
    """Return (plot name, vectors) for every plot in the bytes of a raw file."""
    plots = []
    position = 0
    while True:
        # skip blank lines between plots
        while position < len(data) and data[position] in b" \t\r\n":
            position += 1
        if position >= len(data):
            break
        header, names, binary, position = read_header(data, position, path)
        plot = header["plotname"]
        points, complex_values = counts(header, names, path)
        if binary:
            values, position = read_binary(data, position, len(names), points, complex_values, path, plot)
        else:
            values, position = read_ascii(data, position, len(names), points, complex_values, path, plot)
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: plot {plot!r} holds values that are not finite")
        if not complex_values:
            values = values.real
        plots.append((plot, {name: values[:, index].copy() for index, name in enumerate(names)}))
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def read_header(data, position, path):
    header = {}
    names = []
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before 'Binary:' or 'Values:' (truncated?)")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: garbled header, non-text bytes at byte {position}") from None
        position = end + 1

        # read indented variable lines (index, name, type)
        if in_variables and line[:1] in (" ", "\t"):
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise RawFileError(f"{path}: garbled variable line {line.strip()!r}")
            names.append(fields[1].lower())
            continue
        in_variables = False

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or not key:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        if key in ("binary", "values"):
            missing = [name for name in ("plotname", "flags", "no. variables", "no. points") if name not in header]
            if missing:
                raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
            return header, names, key == "binary", position
        if key == "variables":
            in_variables = True
        header[key] = value.strip()


def counts(header, names, path):
    try:
        variables = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: garbled variable or point count in the header") from None
    if variables != len(names) or variables < 1 or points < 0:
        raise RawFileError(f"{path}: header declares {variables} variables but lists {len(names)}")
    flags = header["flags"].lower().split()
    if "complex" not in flags and "real" not in flags:
        raise RawFileError(f"{path}: unknown flags {header['flags']!r}")
    return points, "complex" in flags


def read_binary(data, position, variables, points, complex_values, path, plot):
    width = 16 if complex_values else 8
    size = points * variables * width
    if len(data) - position < size:
        raise RawFileError(f"{path}: truncated, plot {plot!r} needs {size} data bytes "
                           f"but the file holds {len(data) - position}")
    kind = "<c16" if complex_values else "<f8"
    values = np.frombuffer(data, kind, points * variables, position).reshape(points, variables)
    return values, position + size


def read_ascii(data, position, variables, points, complex_values, path, plot):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end
    tokens = data[position:end].decode("ascii", errors="replace").split()
    expected = points * (variables + 1)
    if len(tokens) < expected:
        raise RawFileError(f"{path}: truncated, plot {plot!r} needs {expected} ascii fields "
                           f"but the file holds {len(tokens)}")
    if len(tokens) > expected:
        raise RawFileError(f"{path}: garbled, plot {plot!r} holds {len(tokens)} ascii fields, not {expected}")
    table = np.array(tokens, dtype=object).reshape(points, variables + 1)
    try:
        if list(table[:, 0].astype(int)) != list(range(points)):
            raise ValueError
        if complex_values:
            values = np.array([[complex(*map(float, field.split(","))) for field in row] for row in table[:, 1:]])
        else:
            values = table[:, 1:].astype(float)
    except (ValueError, TypeError):
        raise RawFileError(f"{path}: garbled number or point index in plot {plot!r}") from None
    return values.reshape(points, variables), end
