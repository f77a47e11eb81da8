"""Reader for ngspice raw files, binary and ascii, one or more plots per file."""
from dataclasses import dataclass, field

import numpy as np

# vector types ngspice defines
KNOWN_TYPES = {
    "notype", "time", "frequency", "voltage", "current", "voltage-density", "current-density",
    "sqr-voltage-density", "sqr-current-density", "sqr-voltage", "sqr-current", "pole", "zero",
    "s-param", "temp-sweep", "res-sweep", "impedance", "admittance", "power", "phase", "decibel",
    "capacitance", "charge",
}
HEADER_FIELDS = {"title", "date", "command", "option", "plotname", "flags", "no. variables",
                 "no. points", "dimensions"}
REQUIRED_FIELDS = ("title", "plotname", "flags", "no. variables", "no. points")


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    vectors: dict = field(default_factory=dict)
    types: dict = field(default_factory=dict)

    @property
    def is_complex(self):
        return "complex" in self.flags.split()

    @property
    def scale(self):
        # ngspice leaves junk in the imaginary part of a complex plot's scale, so we drop it.
        first = next(iter(self.vectors))
        return np.real(self.vectors[first])

    def vector(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise KeyError(f"plot '{self.plotname}' has no vector {name} "
                           f"(it has {', '.join(self.vectors)})")
        return self.vectors[key]


def read_raw(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error
    if not data.strip():
        raise RawFileError(f"{path}: file is empty")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(path, data, position, len(plots) + 1)
        plots.append(plot)
    return plots


def find_plot(plots, name_part=None, vector=None):
    """Return the only plot whose name contains name_part and which holds vector."""
    matches = []
    for plot in plots:
        if name_part is not None and name_part.lower() not in plot.plotname.lower():
            continue
        if vector is not None and vector.lower() not in plot.vectors:
            continue
        matches.append(plot)
    wanted = " and ".join(filter(None, [
        f"name containing '{name_part}'" if name_part is not None else "",
        f"vector {vector}" if vector is not None else "",
    ])) or "any name"
    if not matches:
        names = ", ".join(f"'{plot.plotname}'" for plot in plots) or "none"
        raise RawFileError(f"no plot with {wanted} (plots: {names})")
    if len(matches) > 1:
        raise RawFileError(f"{len(matches)} plots with {wanted}, expected one")
    return matches[0]


def _read_line(path, data, position, plot_number):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: plot {plot_number}: truncated inside the header")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(path, data, position, plot_number):
    where = f"{path}: plot {plot_number}"

    # header
    header = {}
    while True:
        line, position = _read_line(path, data, position, plot_number)
        if not line.strip() and not header:
            continue
        if line.strip() == "Variables:":
            break
        if line.strip() in ("Binary:", "Values:"):
            raise RawFileError(f"{where}: data section before the variable list")
        key, colon, value = line.partition(":")
        if not colon or key.strip().lower() not in HEADER_FIELDS:
            raise RawFileError(f"{where}: unexpected header line '{line[:60]}'")
        header[key.strip().lower()] = value.strip()
    for required in REQUIRED_FIELDS:
        if required not in header:
            raise RawFileError(f"{where}: header field '{required}' is missing")

    count = _parse_count(where, header, "no. variables")
    points = _parse_count(where, header, "no. points")
    flags = header["flags"].lower().split()
    unknown = [flag for flag in flags if flag not in ("real", "complex", "padded")]
    if unknown or len([flag for flag in flags if flag in ("real", "complex")]) != 1:
        raise RawFileError(f"{where}: unsupported flags '{header['flags']}'")
    is_complex = "complex" in flags

    # variable list
    names, types = [], {}
    for index in range(count):
        line, position = _read_line(path, data, position, plot_number)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawFileError(f"{where}: variable {index} is missing or malformed ('{line[:60]}')")
        name, kind = parts[1].lower(), parts[2].lower()
        if kind not in KNOWN_TYPES:
            raise RawFileError(f"{where}: variable {parts[1]} has unknown type '{parts[2]}'")
        if name in types and types[name] != kind:
            raise RawFileError(f"{where}: variable {parts[1]} appears twice with two types")
        names.append(name)
        types[name] = kind

    line, position = _read_line(path, data, position, plot_number)
    section = line.strip()
    if section == "Binary:":
        table, position = _read_binary(where, data, position, count, points, is_complex)
    elif section == "Values:":
        table, position = _read_ascii(where, data, position, count, points, is_complex)
    else:
        raise RawFileError(f"{where}: expected 'Binary:' or 'Values:' after {count} variables, "
                           f"found '{line[:60]}'")

    plot = Plot(title=header["title"], plotname=header["plotname"], flags=header["flags"],
                types=types)
    # An operating-point plot lists its first node twice, once as the scale.
    for column, name in enumerate(names):
        values = table[:, column].copy()
        if name in plot.vectors:
            if not np.array_equal(plot.vectors[name], values, equal_nan=True):
                raise RawFileError(f"{where}: variable {name} appears twice with different data")
            continue
        plot.vectors[name] = values
    return plot, position


def _parse_count(where, header, key):
    text = header[key]
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(f"{where}: '{key}' is not a whole number ('{text}')") from None
    if value < 1:
        raise RawFileError(f"{where}: '{key}' is {value}, expected at least 1")
    return value


def _read_binary(where, data, position, count, points, is_complex):
    width = 16 if is_complex else 8
    size = points * count * width
    if position + size > len(data):
        have = (len(data) - position) / (count * width)
        raise RawFileError(f"{where}: truncated binary data, {points} points declared "
                           f"but only {have:.1f} present")
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    end = position + size

    # The next plot, if any, must follow at once.
    rest = data[end:]
    if rest.strip() and not rest.lstrip().startswith(b"Title:"):
        raise RawFileError(f"{where}: {len(rest)} bytes after the declared {points} points "
                           "do not start a new plot (wrong point count?)")
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), end


def _read_ascii(where, data, position, count, points, is_complex):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    chunk = data[position:end]

    # A cut inside the last number would still parse, so the section must end its last line.
    if not chunk.endswith(b"\n"):
        raise RawFileError(f"{where}: truncated ascii data, the last line is not complete")
    tokens = chunk.decode("latin-1").split()
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise RawFileError(f"{where}: truncated ascii data, {len(tokens)} of {expected} "
                           f"fields for {points} points")
    if len(tokens) > expected:
        raise RawFileError(f"{where}: {len(tokens) - expected} fields beyond the declared "
                           f"{points} points (wrong point count?)")

    dtype = complex if is_complex else float
    table = np.empty((points, count), dtype=dtype)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{where}: point {point} is labelled '{row[0]}'")
        for column, text in enumerate(row[1:]):
            table[point, column] = _parse_number(where, point, text, is_complex)
    return table, end


def _parse_number(where, point, text, is_complex):
    try:
        if is_complex:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{where}: point {point}: cannot parse number '{text[:40]}'") from None
