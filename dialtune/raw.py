from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "option", "variables", "values", "binary")


class Plot:
    def __init__(self, name, flags, vectors):
        self.name = name
        self.flags = flags
        self.vectors = vectors


def read_raw(path):
    """Return the single plot of a raw file as a dict of arrays keyed by lower-case name."""
    plots = read_plots(path)
    if len(plots) != 1:
        names = ", ".join(plot.name for plot in plots)
        raise RawFileError(f"{path}: expected one plot, found {len(plots)} ({names})")
    return plots[0].vectors


def read_plots(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        header, position = _read_header(path, data, position)
        if header["format"] == "binary":
            vectors, position = _read_binary(path, data, position, header)
        else:
            vectors, position = _read_ascii(path, data, position, header)
        plots.append(Plot(header["plotname"], header["flags"], vectors))
        while position < len(data) and data[position:position + 1].isspace():
            position += 1
    return plots


# HEADER
def _read_header(path, data, position):
    header = {"names": []}
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before Values or Binary")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: garbled header near byte {position}") from None
        position = end + 1

        if in_variables and line[:1] in ("\t", " ") and line.strip():
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(header["names"]):
                raise RawFileError(f"{path}: garbled variable line {line.strip()!r}")
            header["names"].append(fields[1].lower())
            continue

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        value = value.strip()
        in_variables = key == "variables"

        if key in ("no. variables", "no. points"):
            if not value.isdigit():
                raise RawFileError(f"{path}: garbled header line {line!r}")
            header[key] = int(value)
        elif key in ("values", "binary"):
            header["format"] = "ascii" if key == "values" else "binary"
            break
        else:
            header[key] = value

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no {key!r} line")
    if len(header["names"]) != header["no. variables"]:
        raise RawFileError(f"{path}: header lists {len(header['names'])} variables, "
                           f"'No. Variables' says {header['no. variables']}")
    if len(set(header["names"])) != len(header["names"]):
        raise RawFileError(f"{path}: duplicate variable names")
    if "complex" in header["flags"].lower() or "real" not in header["flags"].lower():
        raise RawFileError(f"{path}: only real data is read, flags are {header['flags']!r}")
    return header, position


# DATA
def _read_binary(path, data, position, header):
    count = header["no. variables"]
    points = header["no. points"]
    size = 8 * count * points
    available = len(data) - position
    if available < size:
        complete = available // (8 * count)
        raise RawFileError(f"{path}: truncated, {complete} complete points of {points}")
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
    position += size
    rest = data[position:].lstrip()
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(f"{path}: unexpected bytes after {points} points")
    return _columns(header, values.reshape(points, count)), position


def _read_ascii(path, data, position, header):
    count = header["no. variables"]
    points = header["no. points"]
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    block = data[position:end]

    # A file cut inside a number still parses, so a complete block must end in a newline.
    if points and not block.endswith(b"\n"):
        raise RawFileError(f"{path}: truncated, last value is cut off")
    tokens = block.split()
    expected = points * (count + 1)
    if len(tokens) < expected:
        complete = len(tokens) // (count + 1)
        raise RawFileError(f"{path}: truncated, {complete} complete points of {points}")
    if len(tokens) > expected:
        raise RawFileError(f"{path}: more values than {points} points")

    table = np.array(tokens, dtype=bytes).reshape(points, count + 1)
    try:
        index = table[:, 0].astype(int)
        values = table[:, 1:].astype(float)
    except ValueError:
        raise RawFileError(f"{path}: garbled value in data section") from None
    if not np.array_equal(index, np.arange(points)):
        raise RawFileError(f"{path}: point numbers out of sequence")
    return _columns(header, values), end


def _columns(header, values):
    return {name: np.array(values[:, column]) for column, name in enumerate(header["names"])}
