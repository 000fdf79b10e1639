# ==============================================================================
# raw.py  ngspice raw file reader, real and complex plots
# ==============================================================================

import re

import numpy as np


class RawError(Exception):
    """A raw file that cannot be read."""


HEADER_KEYS = ("title", "date", "command", "plotname", "flags",
               "no. variables", "no. points", "dimensions", "option", "offset")


def vector_key(name):
    """Common spelling of a vector name: v(out) and out match, as do i(vsup) and vsup#branch."""
    key = name.strip().lower()
    voltage = re.fullmatch(r"v\((.+)\)", key)
    if voltage:
        return voltage.group(1).strip()
    current = re.fullmatch(r"i\((.+)\)", key)
    if current:
        return current.group(1).strip() + "#branch"
    return key


class Plot:
    """One plot of a raw file, real or complex, one column per vector."""

    def __init__(self, source, title, plotname, names, data):
        self.source = source
        self.title = title
        self.plotname = plotname
        self.names = names
        self.data = data

    @property
    def time(self):
        return self.vector("time")

    def has(self, name):
        key = vector_key(name)
        return any(vector_key(stored) == key for stored in self.names)

    def vector(self, name):
        key = vector_key(name)
        for column, stored in enumerate(self.names):
            if vector_key(stored) == key:
                return self.data[:, column]
        raise RawError(f"{self.source}: vector {name} is missing from plot "
                       f"'{self.plotname}' (it holds {', '.join(self.names)})")


def read_raw(path, analysis="transient"):
    """Last plot of an analysis (transient, dc, ac or op) of an ngspice raw file, binary or ASCII."""
    source = str(path)
    try:
        with open(source, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise RawError(f"{source}: cannot read the file ({error.strerror})") from None

    plots = parse_raw(content, source)
    prefix = {"transient": "transient", "dc": "dc transfer", "ac": "ac analysis",
              "op": "operating point"}[analysis]
    chosen = [plot for plot in plots if plot.plotname.lower().startswith(prefix)]
    if not chosen:
        found = ", ".join(f"'{plot.plotname}'" for plot in plots)
        raise RawError(f"{source}: no {analysis} plot in the file (found {found})")
    return chosen[-1]


def parse_raw(content, source="raw file"):
    """Every plot of a raw file held in memory, in file order."""
    if not content.strip():
        raise RawError(f"{source}: the file is empty")
    plots = []
    position = 0
    while position < len(content) and content[position:].strip():
        plot, position = parse_plot(content, position, source)
        plots.append(plot)
    return plots


def parse_plot(content, position, source):
    header = {}
    names = []
    count = None
    in_variables = False

    # Header lines
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawError(f"{source}: the header ends without a Binary: or Values: line")
        try:
            line = content[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"{source}: the header holds a line that is not text") from None
        position = end + 1
        stripped = line.strip()
        if not stripped:
            continue

        if in_variables and len(names) < count:
            fields = stripped.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise RawError(f"{source}: bad variable line '{stripped}'")
            names.append(fields[1])
            continue
        if stripped in ("Binary:", "Values:"):
            binary = stripped == "Binary:"
            break

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if re.match(r"[-+.\d]", stripped):
            raise RawError(f"{source}: data starts without a Binary: or Values: line")
        if not colon or key not in HEADER_KEYS + ("variables",):
            raise RawError(f"{source}: unexpected header line '{stripped[:60]}'")
        if key == "variables":
            if count is None:
                raise RawError(f"{source}: Variables: comes before No. Variables:")
            in_variables = True
            continue
        header[key] = value.strip()
        if key == "no. variables":
            count = header_integer(header, key, source)

    # Header checks
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawError(f"{source}: the header has no '{key}' line")
    flags = header["flags"].lower().split()
    complex_values = "complex" in flags
    if complex_values == ("real" in flags):
        raise RawError(f"{source}: plot '{header['plotname']}' is neither real nor complex "
                       f"(flags '{header['flags']}')")
    if count < 1 or len(names) != count:
        raise RawError(f"{source}: the header lists {len(names)} of {count} variables")
    points = header_integer(header, "no. points", source)
    if points < 1:
        raise RawError(f"{source}: plot '{header['plotname']}' has no points")

    # Data block
    if binary:
        data, position = read_binary(content, position, points, count, source,
                                     complex_values)
    else:
        data, position = read_values(content, position, points, count, source,
                                     complex_values)
    if not np.isfinite(data).all():
        raise RawError(f"{source}: plot '{header['plotname']}' holds a value that is "
                       f"not finite")

    plot = Plot(source, header.get("title", ""), header["plotname"], names, data)
    if plot.plotname.lower().startswith("transient"):
        if vector_key(names[0]) != "time":
            raise RawError(f"{source}: the transient plot does not start with time")
        if complex_values:
            raise RawError(f"{source}: the transient plot is complex")
        if points < 2 or np.any(np.diff(data[:, 0]) < 0):
            raise RawError(f"{source}: time does not increase through the transient plot")
    return plot, position


def header_integer(header, key, source):
    try:
        return int(header[key])
    except ValueError:
        raise RawError(f"{source}: '{key}' is not a number ('{header[key]}')") from None


def read_binary(content, position, points, count, source, complex_values=False):
    width = 16 if complex_values else 8
    size = points * count * width
    block = content[position:position + size]
    if len(block) < size:
        whole = len(block) // (count * width)
        raise RawError(f"{source}: truncated, the binary data holds {whole} whole "
                       f"of {points} points")
    data = np.frombuffer(block, dtype="<c16" if complex_values else "<f8")
    return data.reshape(points, count).copy(), position + size


def read_values(content, position, points, count, source, complex_values=False):
    # A following plot starts with its own Title line.
    end = content.find(b"\nTitle:", position)
    end = len(content) if end < 0 else end + 1
    try:
        tokens = content[position:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawError(f"{source}: the ASCII values hold bytes that are not text") from None

    # Require the final newline because a cut inside the last number would still parse.
    stride = count + 1
    if not content[position:end].endswith(b"\n"):
        raise RawError(f"{source}: truncated, the ASCII values end inside a line")
    if len(tokens) != points * stride:
        whole = len(tokens) // stride
        state = "truncated" if len(tokens) < points * stride else "too long"
        raise RawError(f"{source}: {state}, the ASCII values hold {whole} whole "
                       f"of {points} points")
    table = np.array(tokens, dtype=object).reshape(points, stride)
    if any(index != str(point) for point, index in enumerate(table[:, 0])):
        raise RawError(f"{source}: the ASCII point numbers are out of sequence")
    try:
        if complex_values:
            data = np.array([[complex_token(token) for token in row] for row in table[:, 1:]])
        else:
            data = table[:, 1:].astype(float)
    except ValueError:
        bad = next(token for token in table[:, 1:].ravel()
                   if not is_number(token, complex_values))
        raise RawError(f"{source}: non-numeric value '{bad[:30]}' in the ASCII "
                       f"values") from None
    return data, end


def complex_token(token):
    real, comma, imaginary = token.partition(",")
    if not comma:
        raise ValueError(token)
    return complex(float(real), float(imaginary))


def is_number(token, complex_values=False):
    try:
        if complex_values:
            complex_token(token)
        else:
            float(token)
    except ValueError:
        return False
    return True
