"""ngspice raw file reader"""

import re
from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    """A raw file is missing, truncated, garbled or of an unsupported kind."""


@dataclass
class Transient:
    """The first plot of a raw file: its time vector and the other traces by name."""

    path: str
    title: str
    plot: str
    time: np.ndarray
    traces: dict = field(default_factory=dict)

    def trace(self, name):
        """Return a trace by its name, ignoring case."""
        wanted = name.lower()
        for key, values in self.traces.items():
            if key.lower() == wanted:
                return values
        known = ", ".join(self.traces) or "none"
        raise RawFileError(f"{self.path}: no trace {name} (traces: {known})")


_HEADER_LINE = re.compile(r"^([A-Za-z][A-Za-z. ]*):[ \t]*(.*)$")
_KNOWN_FLAGS = {"real", "padded", "unpadded", "forward", "log"}


def read(path):
    """Read a real transient plot from an ngspice raw file, binary or ASCII."""
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except FileNotFoundError as error:
        raise RawFileError(f"{path}: no such raw file") from error
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file: {error}") from error
    if not data:
        raise RawFileError(f"{path}: empty raw file")

    header, names, body, body_line, binary = _read_header(path, data)
    count = len(names)
    points = header["points"]

    # Decode the values
    if binary:
        values = _read_binary(path, body, count, points)
    else:
        values = _read_ascii(path, body, body_line, count, points)

    # Check the scale
    if names[0].lower() != "time":
        raise RawFileError(f"{path}: first variable is {names[0]}, not time, so this is no transient")
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        point, column = divmod(int(bad[0]), count)
        raise RawFileError(f"{path}: non-finite value of {names[column]} at point {point}")
    time = values[:, 0].copy()
    if np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time runs backwards at point {int(np.argmax(np.diff(time) < 0)) + 1}")

    traces = {name: values[:, index].copy() for index, name in enumerate(names) if index > 0}
    return Transient(path=str(path), title=header["title"], plot=header["plot"], time=time, traces=traces)


def _read_header(path, data):
    position = 0
    line_number = 0
    fields = {}
    names = []

    # Read the key lines up to the variable list
    while True:
        line, position, line_number = _next_line(path, data, position, line_number, "header")
        if line.strip() == "":
            continue
        match = _HEADER_LINE.match(line)
        if not match:
            raise RawFileError(f"{path}: garbled header line {line_number}: {line!r}")
        key, value = match.group(1).strip(), match.group(2).strip()
        if key == "Variables":
            break
        if key in ("Values", "Binary"):
            raise RawFileError(f"{path}: line {line_number}: {key} section before the variable list")
        fields[key] = value

    # Check the counts and flags
    for key in ("No. Variables", "No. Points", "Flags"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no '{key}' line")
    count = _count(path, fields, "No. Variables")
    points = _count(path, fields, "No. Points")
    if count < 2:
        raise RawFileError(f"{path}: {count} variables, so there is no trace beside the scale")
    flags = set(fields["Flags"].lower().split())
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not supported")
    if "real" not in flags or not flags <= _KNOWN_FLAGS:
        raise RawFileError(f"{path}: garbled or unsupported flags {fields['Flags']!r}")

    # Read the variable list
    for index in range(count):
        line, position, line_number = _next_line(path, data, position, line_number, "variable list")
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {line_number}: {line!r}")
        names.append(parts[1])
    if len({name.lower() for name in names}) != count:
        raise RawFileError(f"{path}: a variable name repeats")

    # Find the start of the values
    while True:
        line, position, line_number = _next_line(path, data, position, line_number, "header")
        if line.strip() == "":
            continue
        if line.strip() in ("Values:", "Binary:"):
            binary = line.strip() == "Binary:"
            break
        raise RawFileError(f"{path}: garbled line {line_number} after the variable list: {line!r}")

    header = {"title": fields.get("Title", ""), "plot": fields.get("Plotname", ""), "points": points}
    return header, names, data[position:], line_number + 1, binary


def _next_line(path, data, position, line_number, section):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: truncated in the {section} (line {line_number + 1})")
    line = data[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1, line_number + 1


def _count(path, fields, key):
    text = fields[key]
    if not text.isdigit():
        raise RawFileError(f"{path}: garbled header value {key}: {text!r}")
    return int(text)


def _read_binary(path, body, count, points):
    size = 8 * count * points
    if len(body) < size:
        got = len(body) // (8 * count)
        raise RawFileError(f"{path}: truncated binary data, {got} of {points} points")
    rest = body[size:]
    if rest.strip() and not rest.startswith(b"Title:"):
        raise RawFileError(f"{path}: {len(rest)} bytes of garbage after the binary data")
    return np.frombuffer(body[:size], dtype="<f8").reshape(points, count)


def _read_ascii(path, body, first_line, count, points):
    text = body.decode("latin-1")
    lines = text.split("\n")
    values = np.empty((points, count))
    line_index = 0

    for point in range(points):
        for column in range(count):

            # Skip blank separator lines
            while line_index < len(lines) and lines[line_index].strip() == "":
                line_index += 1
            if line_index >= len(lines):
                raise RawFileError(f"{path}: truncated ASCII data, {point} of {points} points")
            line = lines[line_index]
            line_number = first_line + line_index
            last = line_index == len(lines) - 1
            line_index += 1

            # Refuse a last line with no newline, whose number may be cut short
            if last:
                raise RawFileError(f"{path}: truncated ASCII data at line {line_number}: {line!r}")

            # Split the point index from the first value
            parts = line.split()
            if column == 0:
                if len(parts) != 2 or parts[0] != str(point):
                    raise _garbled(path, line_number, line)
                token = parts[1]
            else:
                if len(parts) != 1 or not line[:1].isspace():
                    raise _garbled(path, line_number, line)
                token = parts[0]

            try:
                values[point, column] = float(token)
            except ValueError:
                raise _garbled(path, line_number, line) from None

    rest = "\n".join(lines[line_index:]).strip()
    if rest and not rest.startswith("Title:"):
        raise RawFileError(f"{path}: garbage after the last point at line {first_line + line_index}")
    return values


def _garbled(path, line_number, line):
    return RawFileError(f"{path}: garbled value line {line_number}: {line!r}")
