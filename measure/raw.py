import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REQUIRED_LINES = {
    "title": "Title:",
    "plotname": "Plotname:",
    "flags": "Flags:",
    "no. variables": "No. Variables:",
    "no. points": "No. Points:",
}
HEADER_LINE = re.compile(rb"^([A-Za-z][A-Za-z. ]*):(.*)$")


class RawError(Exception):
    """An ngspice raw file that cannot be read in full."""


@dataclass(frozen=True)
class Plot:
    """One plot of a raw file, with its vectors by ngspice name."""

    path: str
    title: str
    name: str
    flags: tuple[str, ...]
    variables: tuple[str, ...]
    vectors: dict[str, np.ndarray]
    header: dict[str, str] = field(default_factory=dict)

    @property
    def scale_name(self) -> str:
        return self.variables[0]

    @property
    def scale(self) -> np.ndarray:
        return self.vectors[self.variables[0]]

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    def __contains__(self, name: str) -> bool:
        return self._key(name) is not None

    def __getitem__(self, name: str) -> np.ndarray:
        key = self._key(name)
        if key is None:
            known = ", ".join(self.variables)
            raise RawError(f"{self.path}: plot '{self.name}' has no vector '{name}' (it has {known})")
        return self.vectors[key]

    def _key(self, name: str) -> str | None:
        if name in self.vectors:
            return name
        matches = [key for key in self.variables if key.lower() == name.lower()]
        return matches[0] if len(matches) == 1 else None


def read_raw(path) -> list[Plot]:
    """Read every plot of an ngspice raw file, binary or ASCII."""
    path = str(path)
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot open ({error.strerror})") from error
    if not data.strip():
        raise RawError(f"{path}: file is empty")

    plots = []
    position = 0
    while data[position:].strip():
        where = f"{path}: plot {len(plots) + 1}"
        header, variables, section, position = _read_header(data, position, where)
        points = header["no. points"]
        complex_data = "complex" in header["flags"]
        if section == "binary":
            columns, position = _read_binary(data, position, len(variables), points, complex_data, where)
        else:
            columns, position = _read_ascii(data, position, len(variables), points, complex_data, where)

        # ngspice -r leaves junk in the imaginary part of a complex scale, which is always real
        if complex_data:
            columns[0] = columns[0].real.copy()
        plots.append(Plot(
            path=path,
            title=header["title"],
            name=header["plotname"],
            flags=tuple(header["flags"]),
            variables=tuple(variables),
            vectors=dict(zip(variables, columns)),
            header={key: value for key, value in header.items() if isinstance(value, str)},
        ))
    return plots


def read_plot(path, name: str | None = None) -> Plot:
    """Read the one plot whose name starts with `name` (e.g. "Transient"), or the only plot."""
    plots = read_raw(path)
    if name is None:
        if len(plots) != 1:
            names = ", ".join(f"'{plot.name}'" for plot in plots)
            raise RawError(f"{path}: holds {len(plots)} plots ({names}), name the one to read")
        return plots[0]
    matches = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if len(matches) != 1:
        names = ", ".join(f"'{plot.name}'" for plot in plots)
        raise RawError(f"{path}: {len(matches)} plots match '{name}' (the file holds {names})")
    return matches[0]


def _next_line(data: bytes, position: int) -> tuple[bytes | None, int]:
    if position >= len(data):
        return None, position
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end].rstrip(b"\r"), end + 1


def _read_header(data: bytes, position: int, where: str):
    header: dict = {}
    variables: list[str] = []

    line, position = _next_line(data, position)
    while line is not None and not line.strip():
        line, position = _next_line(data, position)
    if line is None or not line.startswith(b"Title:"):
        raise RawError(f"{where}: expected a 'Title:' line, found {_show(line)}")

    while True:
        match = HEADER_LINE.match(line)
        if match is None:
            raise RawError(f"{where}: unreadable header line {_show(line)}")
        key = match.group(1).decode("ascii").strip().lower()
        value = match.group(2).decode("latin-1").strip()

        if key in ("binary", "values"):
            break
        if key == "variables":
            variables = _read_variables(data, position, header, where)
            for _ in variables:
                _, position = _next_line(data, position)
        elif key in ("no. variables", "no. points"):
            try:
                header[key] = int(value)
            except ValueError:
                raise RawError(f"{where}: '{match.group(1).decode()}' is not a count: '{value}'") from None
            if header[key] < 1:
                raise RawError(f"{where}: '{match.group(1).decode()}' is {header[key]}, the plot holds no data")
        elif key == "flags":
            header[key] = value.lower().split()
        else:
            header[key] = value

        line, position = _next_line(data, position)
        if line is None:
            raise RawError(f"{where}: header ends before its Binary: or Values: line")

    missing = [line for key, line in REQUIRED_LINES.items() if key not in header]
    if not variables:
        missing.append("Variables:")
    if missing:
        raise RawError(f"{where}: header has no {' or '.join(repr(line) for line in missing)} line")
    if not {"real", "complex"} & set(header["flags"]):
        raise RawError(f"{where}: flags '{' '.join(header['flags'])}' name neither real nor complex data")
    return header, variables, key, position


def _read_variables(data: bytes, position: int, header: dict, where: str) -> list[str]:
    if "no. variables" not in header:
        raise RawError(f"{where}: 'Variables:' comes before 'No. Variables:'")
    count = header["no. variables"]
    names = []
    for index in range(count):
        line, position = _next_line(data, position)
        fields = line.split() if line is not None else []
        if len(fields) < 3 or not line[:1].isspace() or fields[0] != str(index).encode():
            raise RawError(
                f"{where}: variables table lists {index} of {count} variables, then {_show(line)}"
            )
        names.append(fields[1].decode("latin-1"))

    line, _ = _next_line(data, position)
    if line is not None and line[:1].isspace() and line.strip():
        raise RawError(f"{where}: variables table is longer than 'No. Variables: {count}'")
    if len(set(names)) != len(names):
        raise RawError(f"{where}: variables table names a vector twice")
    return names


def _read_binary(data, position, count, points, complex_data, where):
    width = 2 if complex_data else 1
    size = points * count * width * 8
    if len(data) - position < size:
        raise RawError(
            f"{where}: truncated, {len(data) - position} data bytes for {points} points "
            f"of {count} variables ({size} bytes)"
        )
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    values = values.reshape(points, count, width)
    position += size

    rest = data[position:].lstrip()
    if rest and not rest.startswith(b"Title:"):
        raise RawError(f"{where}: data runs past {points} points, or the next plot has no title")
    if complex_data:
        return [values[:, column, 0] + 1j * values[:, column, 1] for column in range(count)], position
    return [values[:, column, 0].copy() for column in range(count)], position


def _read_ascii(data, position, count, points, complex_data, where):
    end = re.compile(rb"^Title:", re.MULTILINE).search(data, position)
    stop = end.start() if end else len(data)
    section = data[position:stop]
    tokens = section.split()

    expected = points * (count + 1)
    if len(tokens) < expected:
        raise RawError(f"{where}: truncated, {len(tokens)} of {expected} values and point numbers")
    if len(tokens) > expected:
        raise RawError(f"{where}: {len(tokens)} values and point numbers, the header gives room for {expected}")

    # a file cut inside the last number still parses, so insist on the line end after it
    if not section.rstrip(b" \t").endswith(b"\n"):
        raise RawError(f"{where}: truncated inside the last value")

    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    numbers = table[:, 0]
    for index, number in enumerate(numbers):
        if number != str(index).encode():
            raise RawError(f"{where}: point {index} is numbered {_show(number)}")

    columns = []
    for column in range(1, count + 1):
        try:
            if complex_data:
                pairs = [token.split(b",") for token in table[:, column]]
                if any(len(pair) != 2 for pair in pairs):
                    raise ValueError
                parts = np.array(pairs, dtype=float)
                columns.append(parts[:, 0] + 1j * parts[:, 1])
            else:
                columns.append(np.array(table[:, column], dtype=float))
        except ValueError:
            name = "complex" if complex_data else "real"
            raise RawError(f"{where}: variable {column - 1} holds a value that is not {name}") from None
    return columns, stop


def _show(line) -> str:
    if line is None:
        return "the end of the file"
    text = line.decode("latin-1")
    return repr(text if len(text) <= 60 else text[:57] + "...")
