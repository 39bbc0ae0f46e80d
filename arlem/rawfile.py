"""Transient vectors from an ngspice raw file, binary or ascii, real data only."""
from pathlib import Path

import numpy as np

from arlem.report import MeasurementError


def read(path):
    """A dict of name to array, time included, from one real transient plot."""
    data = Path(path).read_bytes()
    names, points, position, binary = [], None, 0, None
    while position < len(data):
        end = data.index(b"\n", position) if b"\n" in data[position:] else len(data)
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise MeasurementError(f"{path} holds complex data")
        if key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            while position < len(data):
                end = data.index(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                if len(fields) < 3 or not fields[0].isdigit():
                    break
                names.append(fields[1].lower())
                position = end + 1
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if binary is None or points is None or not names:
        raise MeasurementError(f"{path} is not an ngspice raw file")

    width = len(names)
    if binary:
        values = np.frombuffer(data, dtype="<f8", count=points * width, offset=position)
    else:
        words = data[position:].decode("ascii").split()
        # each point starts with its index
        values = np.array([float(word) for index, word in enumerate(words) if index % (width + 1)])
    if values.size != points * width:
        raise MeasurementError(f"{path} holds {values.size} values, {points * width} expected")
    table = values.reshape(points, width)
    return {name: table[:, column].copy() for column, name in enumerate(names)}
