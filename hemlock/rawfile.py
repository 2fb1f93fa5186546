"""ngspice raw file reader"""

import re

import numpy as np

PLOT_START = re.compile(rb"^[A-Za-z]", re.MULTILINE)


class RawFileError(ValueError):
    """A raw file that can't be read whole, or a name that it does not hold."""


class Plot:
    """One plot of a raw file, whose vectors are looked up by name in any case."""

    def __init__(self, title, plotname, names, types, vectors):
        self.title = title
        self.plotname = plotname
        self.names = list(names)
        self.types = list(types)
        self.vectors = {name.lower(): vector for name, vector in zip(names, vectors)}

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawFileError(
                f"plot {self.plotname!r} has no variable {name!r} "
                f"(it holds {', '.join(self.names)})"
            ) from None

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __len__(self):
        return len(self.vectors[self.names[0].lower()])

    @property
    def scale(self):
        return self.vectors[self.names[0].lower()]


def read_plots(path):
    """Every plot of an ngspice raw file, binary or ascii, in file order."""
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise RawFileError(f"can't read raw file {path}: {error.strerror}") from None

    plots = []
    position = 0
    while data[position:].strip():
        plot, position = _read_plot(data, position, path)
        plots.append(plot)

    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def read_raw(path, plot=None):
    """One plot of a raw file: the last one, an index, or the last whose name starts with plot."""
    plots = read_plots(path)

    if plot is None:
        return plots[-1]
    if isinstance(plot, int):
        try:
            return plots[plot]
        except IndexError:
            raise RawFileError(f"{path}: no plot {plot}, the file holds {len(plots)}") from None

    matches = [each for each in plots if each.plotname.lower().startswith(plot.lower())]
    if not matches:
        names = ", ".join(repr(each.plotname) for each in plots)
        raise RawFileError(f"{path}: no plot named {plot!r} (it holds {names})")
    return matches[-1]


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header is truncated before its data block")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(value, key, path):
    try:
        number = int(value)
    except ValueError:
        raise RawFileError(f"{path}: garbled header line {key}: {value!r}") from None
    if number < 1:
        raise RawFileError(f"{path}: header gives {key}: {number}")
    return number


def _read_plot(data, position, path):
    header = {}

    # Read the header up to the variable list
    while True:
        line, position = _next_line(data, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in (
            "title", "date", "plotname", "flags", "no. variables", "no. points",
            "dimensions", "command", "option", "variables",
        ):
            raise RawFileError(f"{path}: garbled header line {line!r}")
        if key == "variables":
            break
        if key in ("command", "option"):
            continue
        if key in header:
            raise RawFileError(f"{path}: header line {key!r} appears twice in one plot")
        header[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no {key!r} line")
    nvars = _count(header["no. variables"], "No. Variables", path)
    npoints = _count(header["no. points"], "No. Points", path)

    # Check the flags
    flags = header["flags"].lower().split()
    unknown = [flag for flag in flags if flag not in ("real", "complex", "padded")]
    if unknown or len([flag for flag in flags if flag in ("real", "complex")]) != 1:
        raise RawFileError(f"{path}: unsupported flags {header['flags']!r}")
    complex_data = "complex" in flags

    # Read the variable list
    names = []
    types = []
    for index in range(nvars):
        line, position = _next_line(data, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index) or not line[:1].isspace():
            raise RawFileError(f"{path}: garbled variable line {line!r}, expected variable {index}")
        if fields[1].lower() in (name.lower() for name in names):
            raise RawFileError(f"{path}: variable {fields[1]!r} appears twice")
        names.append(fields[1])
        types.append(fields[2])

    line, position = _next_line(data, position, path)
    marker = line.strip().lower()
    if marker not in ("binary:", "values:"):
        raise RawFileError(
            f"{path}: expected 'Binary:' or 'Values:' after {nvars} variables, found {line!r}"
        )

    if marker == "binary:":
        table, position = _binary_block(data, position, nvars, npoints, complex_data, path)
    else:
        table, position = _ascii_block(data, position, nvars, npoints, complex_data, path)

    # Take the scale of a complex plot as real, because ngspice leaves its
    # imaginary part uninitialized when it streams a raw file (-r).
    vectors = [table[:, column].copy() for column in range(nvars)]
    if complex_data:
        vectors[0] = vectors[0].real.copy()

    plot = Plot(header.get("title", ""), header["plotname"], names, types, vectors)
    return plot, position


def _binary_block(data, position, nvars, npoints, complex_data, path):
    width = 16 if complex_data else 8
    size = nvars * npoints * width
    available = len(data) - position
    if available < size:
        raise RawFileError(
            f"{path}: binary data block is truncated, {available} bytes "
            f"where the header promises {size} ({npoints} points of {nvars} variables)"
        )

    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if complex_data:
        table = (values[0::2] + 1j * values[1::2]).reshape(npoints, nvars)
    else:
        table = values.reshape(npoints, nvars).copy()

    position += size
    _check_next_plot(data, position, path)
    return table, position


def _ascii_block(data, position, nvars, npoints, complex_data, path):
    # Find the block end, the next line that begins with a letter
    match = PLOT_START.search(data, position)
    end = match.start() if match else len(data)
    _check_next_plot(data, end, path)

    tokens = data[position:end].split()
    expected = npoints * (nvars + 1)
    if len(tokens) != expected:
        raise RawFileError(
            f"{path}: ascii data block holds {len(tokens)} fields where the header "
            f"promises {expected} ({npoints} points of {nvars} variables and an index)"
        )

    rows = [tokens[start:start + nvars + 1] for start in range(0, expected, nvars + 1)]
    table = np.empty((npoints, nvars), dtype=complex if complex_data else float)
    for index, row in enumerate(rows):
        if row[0] != str(index).encode():
            raise RawFileError(f"{path}: ascii data point {index} is numbered {row[0].decode('latin-1')!r}")
        try:
            if complex_data:
                for column, field in enumerate(row[1:]):
                    real, imaginary = field.split(b",")
                    table[index, column] = complex(float(real), float(imaginary))
            else:
                table[index] = [float(field) for field in row[1:]]
        except ValueError as error:
            raise RawFileError(f"{path}: garbled value in ascii data point {index}: {error}") from None

    return table, end


def _check_next_plot(data, position, path):
    rest = data[position:].lstrip()
    if rest and not (rest[:6].lower() == b"title:" or rest[:9].lower() == b"plotname:"):
        raise RawFileError(
            f"{path}: data block does not match the header, "
            f"{len(data) - position} bytes follow it that start no plot"
        )
