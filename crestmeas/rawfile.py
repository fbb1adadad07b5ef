"""Reading and writing ngspice raw files (binary and ascii, real data only)."""

import re

import numpy as np

from . import MeasureError

GROUND_NETS = ("0", "gnd")


def normalise_name(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    if match:
        return match.group(1)
    if name.endswith("#branch"):
        return "i(" + name[: -len("#branch")] + ")"
    return name


class Waveforms:
    """One transient plot: a time axis and named vectors."""

    def __init__(self, time, vectors, source="waveforms"):
        self.time = np.asarray(time, dtype=float)
        self.vectors = {name: np.asarray(v, dtype=float) for name, v in vectors.items()}
        self.source = source

    def resolve(self, name):
        """The stored name of a net given by its schematic path, or None.

        Inside a drawn cell the extracted netlist is flat, so a deeper net such as
        xdut.xshift.spulse is stored as xdut.xshift_spulse.
        """
        name = normalise_name(name)
        if name in GROUND_NETS or name in self.vectors:
            return name
        parts = name.split(".")
        for keep in range(len(parts) - 2, 0, -1):
            flat = ".".join(parts[:keep]) + "." + "_".join(parts[keep:])
            if flat in self.vectors:
                return flat
        return None

    def __contains__(self, name):
        return self.resolve(name) is not None

    def __getitem__(self, name):
        stored = self.resolve(name)
        if stored is None:
            raise MeasureError(f"vector '{normalise_name(name)}' is missing from {self.source}")
        if stored in GROUND_NETS:
            return np.zeros_like(self.time)
        return self.vectors[stored]


def read_raw(path):
    try:
        data = open(path, "rb").read()
    except FileNotFoundError:
        raise MeasureError(f"raw file {path} not found") from None

    plots = []
    offset = 0
    while offset < len(data):
        if not data[offset:].strip():
            break
        plot, offset = _read_plot(data, offset, path)
        plots.append(plot)
    if not plots:
        raise MeasureError(f"raw file {path} is empty")

    transient = [p for p in plots if p["names"][0] == "time"]
    if len(transient) != 1:
        raise MeasureError(
            f"raw file {path} holds {len(transient)} transient plots, expected exactly one"
        )
    names, values = transient[0]["names"], transient[0]["values"]

    time = values[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"time axis of {path} is not monotonic (garbled file?)")
    vectors = {}
    for index, name in enumerate(names[1:], start=1):
        if name in vectors:
            raise MeasureError(f"vector '{name}' appears twice in {path}")
        vectors[name] = values[:, index]
    return Waveforms(time, vectors, source=str(path))


def _read_plot(data, offset, path):
    header = {}
    names = []
    position = offset

    # header lines
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"raw file {path} ends inside its header")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            mode = key
            break
        if key == "variables":
            count = _header_int(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise MeasureError(f"raw file {path} ends inside its variable list")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"bad variable line in {path}: {' '.join(fields)!r}")
                names.append(normalise_name(fields[1]))
            continue
        header[key] = value.strip()

    flags = header.get("flags", "real").lower()
    if "complex" in flags:
        raise MeasureError(f"raw file {path} holds complex data, expected a transient")
    count = _header_int(header, "no. variables", path)
    points = _header_int(header, "no. points", path)
    if len(names) != count or count < 1:
        raise MeasureError(f"raw file {path} lists {len(names)} of {count} variables")

    if mode == "binary":
        size = points * count * 8
        if len(data) - position < size:
            raise MeasureError(
                f"raw file {path} is truncated: {len(data) - position} of {size} data bytes"
            )
        values = np.frombuffer(data, dtype="<f8", count=points * count, offset=position)
        values = values.reshape(points, count).copy()
        position += size
    else:
        values, position = _read_ascii_values(data, position, points, count, path)

    if not np.all(np.isfinite(values)):
        raise MeasureError(f"raw file {path} holds non-finite values (garbled file?)")
    rest = data[position:].lstrip()
    if rest and not rest.lower().startswith(b"title:"):
        raise MeasureError(f"raw file {path} has unexpected data after its last point")
    return {"names": names, "values": values}, position


def _header_int(header, key, path):
    if key not in header:
        raise MeasureError(f"raw file {path} has no '{key}' line")
    try:
        return int(header[key])
    except ValueError:
        raise MeasureError(f"raw file {path} has a bad '{key}' line") from None


def _read_ascii_values(data, position, points, count, path):
    # Each point is its index followed by one value per variable.
    per_point = count + 1
    wanted = points * per_point
    tokens = []
    for match in re.finditer(rb"\S+", data[position:]):
        tokens.append(match.group())
        if len(tokens) == wanted:
            position += match.end()
            break
    else:
        raise MeasureError(
            f"raw file {path} is truncated: {len(tokens) // per_point} of {points} points"
        )
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, per_point)
    except ValueError:
        raise MeasureError(
            f"raw file {path} holds a value that is not a number (garbled file?)"
        ) from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"raw file {path} has out-of-order point numbers (garbled file?)")
    return table[:, 1:].copy(), position


def write_raw(path, time, vectors, binary=True, title="crestmeas raw file"):
    names = ["time"] + list(vectors)
    columns = [np.asarray(time, dtype=float)] + [np.asarray(v, dtype=float) for v in vectors.values()]
    table = np.column_stack(columns)

    lines = [
        f"Title: {title}",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(time)}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")

    with open(path, "wb") as handle:
        if binary:
            lines.append("Binary:")
            handle.write(("\n".join(lines) + "\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            lines.append("Values:")
            body = []
            for index, row in enumerate(table):
                body.append(f" {index}\t{row[0]:.15e}")
                body.extend(f"\t{value:.15e}" for value in row[1:])
                body.append("")
            handle.write(("\n".join(lines + body) + "\n").encode())
