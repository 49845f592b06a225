# ----------------------------------------------------------------------------
# raw.py -- ngspice raw file reader
# ----------------------------------------------------------------------------

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name: array} of the first real plot in an ngspice raw file."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from error

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without Binary: or Values:")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip()
        if key in ("Binary", "Values"):
            break
        if key == "Variables":
            count = _count(header, path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3 or not fields[0].isdigit():
                    raise RawError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        header[key] = value.strip()

    if "real" not in header.get("Flags", "").lower():
        raise RawError(f"{path}: only real plots are read (flags {header.get('Flags')!r})")
    count = _count(header, path)
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no point count") from error

    if key == "Binary":
        need = points * count * 8
        block = data[position:position + need]
        if len(block) != need:
            raise RawError(f"{path}: {len(block)} data bytes, {need} expected")
        table = np.frombuffer(block, dtype="<f8").reshape(points, count)
    else:
        table = _ascii_values(data[position:].decode("ascii", "replace"), points, count, path)

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _count(header, path):
    try:
        return int(header["No. Variables"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no variable count") from error


def _ascii_values(text, points, count, path):
    tokens = text.split()
    table = np.empty((points, count))
    cursor = 0
    try:
        for point in range(points):
            if int(tokens[cursor]) != point:
                raise RawError(f"{path}: point {point} is out of order")
            cursor += 1
            for index in range(count):
                table[point, index] = float(tokens[cursor].split(",")[0])
                cursor += 1
    except (IndexError, ValueError) as error:
        raise RawError(f"{path}: values are cut short or garbled") from error
    return table
