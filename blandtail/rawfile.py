"""Reader for ngspice binary raw files."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Every plot in the file, in order, as {vector name in lower case: numpy array}."""
    data = Path(path).read_bytes()
    plots, position = [], 0
    while position < len(data):
        plot, position = _plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: no plot")
    return plots


def last(path):
    return read(path)[-1]


def _plot(data, position, path):
    header, names, flags, points = {}, [], "", None
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            try:
                count = int(header["no. variables"])
            except (KeyError, ValueError):
                raise RawFileError(f"{path}: no readable variable count") from None
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list ends early")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawFileError(f"{path}: garbled variable line")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        if key and not line.startswith(("\t", " ")):
            header[key] = value.strip()
        elif line.strip():
            raise RawFileError(f"{path}: unreadable header line {line[:60]!r}")
    try:
        flags = header["flags"].lower()
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks {error}") from None
    if not names or points <= 0:
        raise RawFileError(f"{path}: no vectors or no points")

    width = 2 if "complex" in flags else 1
    if key != "binary":
        raise RawFileError(f"{path}: ascii raw files are not read; write binary")
    size = points * len(names) * width * 8
    if position + size > len(data):
        raise RawFileError(f"{path}: {points} points announced, file cut short")
    values = np.frombuffer(data, dtype="<f8", count=points * len(names) * width, offset=position)
    position += size
    values = values.reshape(points, len(names) * width)
    if width == 2:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: values that are not numbers")
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
        position += 1
    return {name: values[:, column].copy() for column, name in enumerate(names)}, position

