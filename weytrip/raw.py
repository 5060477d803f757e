"""Reader for ngspice raw files, binary or ascii, with any number of plots."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


@dataclass
class Plot:
    name: str
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.vectors)}") from None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file at {path}")
    data = path.read_bytes()
    if not data.startswith(b"Title:"):
        raise RawError(f"{path} is not an ngspice raw file")
    plots, offset = [], 0
    while offset < len(data):
        plot, offset = _plot(data, offset, path)
        plots.append(plot)
        while offset < len(data) and data[offset:offset + 1] in b"\r\n":
            offset += 1
    return plots


def _plot(data, offset, path):
    header, names = {}, []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path} ends inside a plot header")
        line = data[offset:end].decode("ascii", "replace")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("ascii", "replace").split()
                offset = end + 1
                if end < 0 or len(fields) < 3:
                    raise RawError(f"{path} has a garbled variable list")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
        elif key:
            header[key] = value.strip()
    count, points = _count(header, "no. variables", path), _count(header, "no. points", path)
    if len(names) != count:
        raise RawError(f"{path} lists {len(names)} variables, not {count}")
    if "complex" in header.get("flags", ""):
        raise RawError(f"{path} holds a complex plot, which this reader does not take")
    if key == "binary":
        size = 8 * count * points
        if offset + size > len(data):
            raise RawError(f"{path} is cut short: {points} points of {count} vectors do not fit")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=offset).reshape(points, count)
        offset += size
    else:
        table, offset = _ascii_values(data, offset, count, points, path)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path} holds values that are not finite")
    return Plot(header.get("plotname", ""), {name: table[:, index].copy() for index, name in enumerate(names)}), offset


def _ascii_values(data, offset, count, points, path):
    table = np.empty((points, count))
    for point in range(points):
        for index in range(count):
            fields = []
            while not fields:
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path} is cut short at point {point}")
                fields = data[offset:end].split()
                offset = end + 1
            try:
                table[point, index] = float(fields[-1])
            except (IndexError, ValueError):
                raise RawError(f"{path} has a garbled value at point {point}") from None
    return table, offset


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path} has no readable '{key}' line") from None
