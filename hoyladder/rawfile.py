"""Reader for ngspice raw files, binary and ascii, real and complex."""

import dataclasses
import pathlib

import numpy as np


class RawFileError(ValueError):
    pass


@dataclasses.dataclass
class Plot:
    title: str
    name: str
    flags: tuple
    variables: dict

    @property
    def complex(self):
        return "complex" in self.flags

    def __getitem__(self, name):
        try:
            return self.variables[name.lower()]
        except KeyError:
            raise KeyError(f"{name!r} is not in plot {self.name!r}, which has {', '.join(self.variables)}") from None


REQUIRED = ("plotname", "flags", "no. variables", "no. points")


def read(path, repeated=False):
    """Return every plot in the file, in file order.

    ngspice's noise spectrum names some parts twice (a PSP device's _flicker). With repeated, the second
    one is kept as NAME#2 and the third as NAME#3; without it, a repeated name is an error.
    """
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while data[position:].strip():
        plot, position = _read_plot(data, position, path, len(plots), repeated)
        plots.append(plot)
    return plots


def find(plots, name):
    """The one plot whose plot name is name, ignoring case."""
    matches = [plot for plot in plots if plot.name.lower() == name.lower()]
    if len(matches) != 1:
        found = ", ".join(repr(plot.name) for plot in plots) or "none"
        raise RawFileError(f"expected one plot named {name!r}, found {len(matches)} (plots: {found})")
    return matches[0]


def _line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end], end + 1


def _read_plot(data, position, path, number, repeated):
    where = f"{path}: plot {number + 1}"
    fields = {}
    names = []
    kinds = []
    count = None

    # header lines up to the data marker
    while True:
        if position >= len(data):
            raise RawFileError(f"{where}: header ends without a Binary: or Values: line")
        raw, position = _line(data, position)
        try:
            text = raw.decode("utf-8").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{where}: garbled header (bytes that are not text)") from None
        if not text.strip() and not fields:
            continue
        if text in ("Binary:", "Values:"):
            binary = text == "Binary:"
            break
        key, colon, value = text.partition(":")
        if not colon:
            raise RawFileError(f"{where}: garbled header line {text[:60]!r}")
        key = key.strip().lower()
        if key == "variables":
            count = _count(fields, "no. variables", where)
            names, kinds, position = _read_variables(data, position, value, count, where, repeated)
            continue
        fields[key] = value.strip()

    missing = [key for key in REQUIRED if key not in fields]
    if missing or count is None:
        raise RawFileError(f"{where}: garbled header, missing {', '.join(missing) or 'variables'}")
    points = _count(fields, "no. points", where)
    if points == 0:
        raise RawFileError(f"{where}: plot {fields['plotname']!r} has no points")
    flags = tuple(fields["flags"].lower().split())
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{where}: unknown flags {fields['flags']!r}")

    where = f"{path}: plot {fields['plotname']!r}"
    if binary:
        table, position = _read_binary(data, position, points, count, is_complex, where)
    else:
        table, position = _read_ascii(data, position, points, count, is_complex, where)

    bad = ~np.isfinite(table)
    if bad.any():
        point, column = np.argwhere(bad)[0]
        raise RawFileError(f"{where}: {names[column]} is not finite at point {point}")

    variables = {}
    for column, (name, kind) in enumerate(zip(names, kinds)):
        values = table[:, column]
        # ngspice writes the frequency scale as complex and may leave junk in its imaginary part
        if is_complex and kind == "frequency":
            values = values.real.copy()
        variables[name] = values
    plot = Plot(fields.get("title", ""), fields["plotname"], flags, variables)
    return plot, position


def _count(fields, key, where):
    if key not in fields:
        raise RawFileError(f"{where}: garbled header, {key} missing before Variables:")
    try:
        value = int(fields[key])
    except ValueError:
        raise RawFileError(f"{where}: garbled header, {key} is {fields[key]!r}") from None
    if value < 0 or (key == "no. variables" and value == 0):
        raise RawFileError(f"{where}: garbled header, {key} is {value}")
    return value


def _read_variables(data, position, rest, count, where, repeated):
    lines = [rest] if rest.strip() else []
    while len(lines) < count:
        if position >= len(data):
            raise RawFileError(f"{where}: file ends inside the variable list")
        raw, position = _line(data, position)
        try:
            lines.append(raw.decode("utf-8"))
        except UnicodeDecodeError:
            raise RawFileError(f"{where}: garbled variable list") from None

    names = []
    kinds = []
    for index, text in enumerate(lines):
        parts = text.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawFileError(f"{where}: garbled variable line {text.strip()[:60]!r}")
        name = parts[1].lower()
        if name in names:
            if not repeated:
                raise RawFileError(f"{where}: variable {name} appears twice")
            copy = 2
            while f"{name}#{copy}" in names:
                copy += 1
            name = f"{name}#{copy}"
        names.append(name)
        kinds.append(parts[2].lower())
    return names, kinds, position


def _read_binary(data, position, points, count, is_complex, where):
    width = 16 if is_complex else 8
    size = points * count * width
    block = data[position:position + size]
    if len(block) < size:
        whole = len(block) // (count * width)
        raise RawFileError(
            f"{where}: truncated binary block, {len(block)} of {size} bytes ({whole} of {points} points)")
    table = np.frombuffer(block, dtype="<f8").reshape(points, -1)
    if is_complex:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return table.copy(), position + size


def _read_ascii(data, position, points, count, is_complex, where):
    end = data.find(b"\nTitle:", position - 1)
    stop = len(data) if end < 0 else end + 1
    block = data[position:stop]
    if not block.endswith(b"\n"):
        raise RawFileError(f"{where}: truncated ascii block (last line cut)")

    tokens = block.split()
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise RawFileError(
            f"{where}: truncated ascii block, {len(tokens) // (count + 1)} of {points} points")
    if len(tokens) > expected:
        raise RawFileError(f"{where}: ascii block holds more values than {points} points")

    table = np.empty((points, count), dtype=complex if is_complex else float)
    for index in range(points):
        row = tokens[index * (count + 1):(index + 1) * (count + 1)]
        if row[0] != str(index).encode():
            raise RawFileError(f"{where}: point {index} is numbered {row[0][:20]!r}")
        try:
            table[index] = [_value(token, is_complex) for token in row[1:]]
        except ValueError:
            raise RawFileError(f"{where}: garbled value in point {index}") from None
    return table, stop


def _value(token, is_complex):
    if not is_complex:
        return float(token)
    real, imaginary = token.split(b",")
    return complex(float(real), float(imaginary))
