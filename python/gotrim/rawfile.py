# ----------------------------------------------------------------------------
# rawfile.py  reader for ngspice raw files
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawFileError(f"plot '{self.name}' has no vector '{name}' (it has {', '.join(self.vectors)})")
        return self.vectors[key]

    @property
    def scale(self):
        return next(iter(self.vectors.values()))


def read(path):
    """Every plot of an ngspice raw file, binary or ASCII, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    plots, offset = [], 0
    while offset < len(data):
        plot, offset = _plot(path, data, offset)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty file")
    return plots


def read_plot(path, name=None):
    """The one plot of a file, or the first whose plot name contains name."""
    plots = read(path)
    if name is None:
        return plots[0]
    for plot in plots:
        if name.lower() in plot.name.lower():
            return plot
    raise RawFileError(f"{path}: no plot named like '{name}'")


def _plot(path, data, offset):
    header, variables, count, points = {}, [], None, None
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: truncated header")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()

        # variable table
        if key == "variables":
            if count is None:
                raise RawFileError(f"{path}: 'Variables:' comes before 'No. Variables:'")
            if value.strip():
                variables.append(value.split()[1].lower())
            while len(variables) < count:
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawFileError(f"{path}: truncated variable list")
                words = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawFileError(f"{path}: garbled variable line '{' '.join(words)}'")
                variables.append(words[1].lower())
            continue

        if key in ("binary", "values"):
            break
        header[key] = value.strip()
        if key == "no. variables":
            count = _whole(path, key, value)
        elif key == "no. points":
            points = _whole(path, key, value)
        elif key not in ("title", "date", "plotname", "flags", "command", "option", "offset"):
            raise RawFileError(f"{path}: unexpected header line '{line}'")

    if count is None or points is None or len(variables) != count:
        raise RawFileError(f"{path}: header lacks the variable count, point count or variable names")
    is_complex = "complex" in header.get("flags", "").lower()
    width = 2 if is_complex else 1

    # values
    if key == "binary":
        size = points * count * width * 8
        if offset + size > len(data):
            have = (len(data) - offset) // (count * width * 8)
            raise RawFileError(f"{path}: truncated, {have} of {points} points present")
        table = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=offset).reshape(points, count * width)
        offset += size
    else:
        table, offset = _ascii(path, data, offset, points, count, width)
    if is_complex:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    vectors = {name: table[:, index].copy() for index, name in enumerate(variables)}
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: values that are not finite")
    return Plot(header.get("title", ""), header.get("plotname", ""), is_complex, vectors), offset


def _ascii(path, data, offset, points, count, width):
    following = data.find(b"\nTitle:", offset)
    stop = len(data) if following < 0 else following + 1
    words = data[offset:stop].decode("latin-1").split()
    needed = points * (count + 1)
    if len(words) < needed:
        raise RawFileError(f"{path}: truncated, {len(words) // (count + 1)} of {points} points present")
    if len(words) > needed:
        raise RawFileError(f"{path}: {len(words) - needed} values more than the header gives")
    rows = []
    for point in range(points):
        row = []
        for word in words[point * (count + 1) + 1:(point + 1) * (count + 1)]:
            try:
                parts = [float(part) for part in word.split(",")]
            except ValueError:
                raise RawFileError(f"{path}: garbled value '{word}'") from None
            if len(parts) != width:
                raise RawFileError(f"{path}: value '{word}' is not {'complex' if width == 2 else 'real'}")
            row.extend(parts)
        rows.append(row)
    return np.array(rows, dtype=float), stop


def _whole(path, key, value):
    try:
        number = int(value.strip())
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is not a whole number") from None
    if number <= 0:
        raise RawFileError(f"{path}: '{key}' is {number}")
    return number
