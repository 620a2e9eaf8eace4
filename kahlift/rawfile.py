"""ngspice raw files."""

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path, finite=True):
    """Return {vector name: numpy array} of the first real plot in a binary or ASCII raw file.

    With finite set, a NaN or infinite value anywhere fails the read."""
    with open(path, "rb") as handle:
        data = handle.read()

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "-1"))
            if count <= 0:
                raise RawFileError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            mode = key
            break
        header[key] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawFileError(f"{path}: complex plots are not read")
    points = int(header.get("no. points", "-1"))
    if points < 0 or not names:
        raise RawFileError(f"{path}: point count or variables missing")

    # read the values
    if mode == "binary":
        need = points * len(names) * 8
        if len(data) - position < need:
            raise RawFileError(f"{path}: {len(data) - position} bytes of data, {need} expected")
        table = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=position)
        table = table.reshape(points, len(names))
    else:
        tokens = data[position:].split()
        table = np.empty((points, len(names)))
        index = 0
        try:
            for point in range(points):
                if int(tokens[index]) != point:
                    raise RawFileError(f"{path}: point {point} out of order")
                index += 1
                for column in range(len(names)):
                    table[point, column] = float(tokens[index])
                    index += 1
        except (IndexError, ValueError) as error:
            raise RawFileError(f"{path}: ASCII data cut short or garbled ({error})") from error

    if finite and not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinity")
    return {name: table[:, column].copy() for column, name in enumerate(names)}
