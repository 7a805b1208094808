# ---------------------------------------------------------------------------
# raw.py  ngspice raw file reader
# ---------------------------------------------------------------------------
"""Read and write the raw files of ngspice's ``write`` command.

Binary and ASCII files, real and complex plots, and several plots in one
file are read.  Any disagreement between a header and its data raises
RawFileError, so a run that was cut short is never taken for a result.
"""

import dataclasses

import numpy as np

from dhatu import MeasurementError


class RawFileError(MeasurementError):
    """The raw file is missing, truncated or not in ngspice's format."""


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Variable:
    name: str
    kind: str


@dataclasses.dataclass
class Plot:
    """One plot of a raw file, with data shaped (points, variables)."""

    title: str
    date: str
    name: str
    flags: tuple
    variables: tuple
    data: np.ndarray

    @property
    def is_complex(self):
        return np.iscomplexobj(self.data)

    @property
    def names(self):
        return [variable.name for variable in self.variables]

    def __len__(self):
        return self.data.shape[0]

    def __contains__(self, name):
        return self._column(name) is not None

    def __getitem__(self, name):
        column = self._column(name)
        if column is None:
            raise MeasurementError(
                f"plot '{self.name}' has no vector {name} "
                f"(it holds {', '.join(self.names)})")
        return self.data[:, column]

    def _column(self, name):
        key = name.lower()
        for column, variable in enumerate(self.variables):
            if variable.name.lower() == key:
                return column
        return None


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

HEADER_KEYS     = ("title", "date", "command", "option", "plotname", "flags",
                   "no. variables", "no. points", "dimensions", "variables")
REPEATABLE_KEYS = ("command", "option")
REQUIRED_KEYS   = ("plotname", "flags", "no. variables", "no. points")
KNOWN_FLAGS     = ("real", "complex", "padded", "unpadded")
BLANK           = b" \t\r\n"


def read(path):
    """Return every plot in the raw file at path, in file order."""
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None

    try:
        return parse(content)
    except RawFileError as error:
        raise RawFileError(f"{path}: {error}") from None


def parse(content):
    """Return every plot in the bytes of a raw file."""
    if not content.strip(BLANK):
        raise RawFileError("file is empty")

    plots = []
    position = _skip_blank(content, 0)
    while position < len(content):
        try:
            header, position = _read_header(content, position)
        except RawFileError as error:
            if plots:
                raise RawFileError(
                    f"data after plot {len(plots)} does not start a new plot "
                    f"({error})") from None
            raise

        if header["binary"]:
            data, position = _read_binary(content, position, header)
        else:
            data, position = _read_ascii(content, position, header)

        plots.append(Plot(title=header["title"], date=header["date"],
                          name=header["plotname"], flags=header["flags"],
                          variables=header["variables"], data=data))
        position = _skip_blank(content, position)
    return plots


def _skip_blank(content, position):
    while position < len(content) and content[position] in BLANK:
        position += 1
    return position


def _next_line(content, position):
    end = content.find(b"\n", position)
    if end < 0:
        return None, len(content)
    return content[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_header(content, position):
    fields = {"title": "", "date": ""}
    while True:
        line, position = _next_line(content, position)
        if line is None:
            raise RawFileError("header ends before its Binary: or Values: line")

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not colon or key not in HEADER_KEYS + ("binary", "values"):
            raise RawFileError(f"unexpected header line {line[:60]!r}")
        if key in ("binary", "values"):
            fields["binary"] = key == "binary"
            break
        if key in fields and key not in REPEATABLE_KEYS + ("title", "date"):
            raise RawFileError(f"header repeats the {key} line")
        if key in ("title", "date", "plotname", "flags", "dimensions"):
            fields[key] = value
        elif key in ("no. variables", "no. points"):
            fields[key] = _count(key, value)
        elif key == "variables":
            if "no. variables" not in fields:
                raise RawFileError("Variables: comes before No. Variables:")
            fields[key], fields["own dimensions"], position = _read_variables(
                content, position, value, fields["no. variables"])

    missing = [key for key in REQUIRED_KEYS + ("variables",)
               if key not in fields]
    if missing:
        raise RawFileError(f"header lacks {', '.join(missing)}")

    flags = tuple(fields["flags"].lower().split())
    unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
    if unknown or ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"unusable Flags: line {fields['flags']!r}")
    fields["flags"] = flags
    fields["complex"] = "complex" in flags

    # Vectors shorter than the plot are left out of an unpadded file, and
    # their lengths are not in the header, so such a file cannot be read.
    if "unpadded" in flags and fields["own dimensions"]:
        raise RawFileError("unpadded vectors of unequal length")
    return fields, position


def _count(key, text):
    try:
        count = int(text)
    except ValueError:
        raise RawFileError(f"bad {key} value {text!r}") from None
    if count < 0 or (key == "no. variables" and count == 0):
        raise RawFileError(f"bad {key} value {text!r}")
    return count


def _read_variables(content, position, first, count):
    variables = []
    own_dimensions = False
    seen = set()
    line = first
    for index in range(count):
        if index > 0 or not line:
            line, position = _next_line(content, position)
            if line is None:
                raise RawFileError("header ends inside the variable list")

        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"bad variable line {line[:60]!r}")
        options = fields[3:]
        if any("=" not in option for option in options):
            raise RawFileError(f"bad variable line {line[:60]!r}")

        name, kind = fields[1], fields[2]
        if name.lower() in seen:
            raise RawFileError(f"vector {name} is listed twice")
        seen.add(name.lower())

        if any(option.lower().startswith("dims=") for option in options):
            own_dimensions = True
        variables.append(Variable(name, kind))
    return tuple(variables), own_dimensions, position


def _read_binary(content, position, header):
    points = header["no. points"]
    width = len(header["variables"])
    count = points * width * (2 if header["complex"] else 1)
    available = len(content) - position
    if available < 8 * count:
        raise RawFileError(
            f"truncated: plot '{header['plotname']}' promises {points} points "
            f"({8 * count} bytes), the file holds {available} bytes")

    values = np.frombuffer(content, dtype="<f8", count=count, offset=position)
    if header["complex"]:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, width).copy(), position + 8 * count


def _read_ascii(content, position, header):
    points = header["no. points"]
    width = len(header["variables"])
    data = np.zeros((points, width), complex if header["complex"] else float)

    point = 0
    column = 0
    expect_index = True
    while point < points:
        line, position = _next_line(content, position)

        # Every value line ends in a newline, so an unterminated last line
        # is a number that may have been cut short.
        if line is None:
            raise RawFileError(
                f"truncated: plot '{header['plotname']}' promises {points} "
                f"points, the file ends inside point {point}")

        for token in line.split():
            if point == points:
                raise RawFileError(f"extra value {token!r} after the last point")
            if expect_index:
                if token != str(point):
                    if point > 0 and ":" in line:
                        raise RawFileError(
                            f"truncated: plot '{header['plotname']}' promises "
                            f"{points} points, it holds {point}")
                    raise RawFileError(
                        f"expected point index {point}, found {token!r}")
                expect_index = False
                continue

            data[point, column] = _value(token, header["complex"], point)
            column += 1
            if column == width:
                column = 0
                point += 1
                expect_index = True
    return data, position


def _value(token, is_complex, point):
    try:
        if not is_complex:
            return float(token)
        real, comma, imaginary = token.partition(",")
        if not comma:
            raise ValueError
        return complex(float(real), float(imaginary))
    except ValueError:
        raise RawFileError(f"bad value {token!r} at point {point}") from None


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def write(path, vectors, plotname="Analysis", title="dhatu", binary=True,
          append=False):
    """Write one plot in ngspice's raw format.

    vectors maps names to arrays of equal length, the scale first.  The plot
    is complex if any array is.
    """
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    points = len(columns[0])
    if any(len(column) != points for column in columns):
        raise ValueError("vectors differ in length")
    is_complex = any(np.iscomplexobj(column) for column in columns)

    lines = [f"Title: {title}",
             f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}",
             f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{_kind(name)}"
              for index, name in enumerate(names)]
    lines.append("Binary:" if binary else "Values:")
    text = "\n".join(lines) + "\n"

    table = np.column_stack([column.astype(complex if is_complex else float)
                             for column in columns])
    if binary:
        if is_complex:
            table = np.stack([table.real, table.imag], axis=-1)
        body = table.astype("<f8").tobytes()
    else:
        rows = []
        for point, row in enumerate(table):
            cells = [f"{value.real:.15e},{value.imag:.15e}" if is_complex
                     else f"{value:.15e}" for value in row]
            rows.append(f" {point}\t" + "\n\t".join(cells) + "\n\n")
        body = "".join(rows).encode("latin-1")

    with open(path, "ab" if append else "wb") as stream:
        stream.write(text.encode("latin-1") + body)


def _kind(name):
    name = name.lower()
    if name in ("time", "frequency"):
        return name
    if name.startswith("v("):
        return "voltage"
    if name.startswith("i("):
        return "current"
    if name.startswith("s_"):
        return "s-param"
    return "notype"
