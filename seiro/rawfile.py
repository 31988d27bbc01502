"""Reader for ngspice raw files, binary or ASCII, real transient data."""

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return a dict of lower-case vector name to numpy array."""
    with open(path, "rb") as handle:
        data = handle.read()

    names = []
    points = None
    variables = None
    flags = ""
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            variables = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            for _ in range(variables or 0):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break

    if variables is None or points is None or len(names) != variables:
        raise RawFileError(f"{path}: header lacks the variable or point count")
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not read here")

    if key == "binary":
        needed = variables * points * 8
        if len(data) - position < needed:
            raise RawFileError(f"{path}: {points} points announced, fewer stored")
        table = np.frombuffer(data, dtype="<f8", count=variables * points, offset=position)
        table = table.reshape(points, variables)
    else:
        tokens = data[position:].decode("latin-1").split()
        table = np.empty((points, variables))
        index = 0
        try:
            for row in range(points):
                index += 1  # point number
                for column in range(variables):
                    table[row, column] = float(tokens[index])
                    index += 1
        except (IndexError, ValueError) as error:
            raise RawFileError(f"{path}: ASCII data ends or is garbled at point {row}") from error

    return {name: table[:, column].copy() for column, name in enumerate(names)}
