"""Reader for ngspice raw files, ASCII or binary, real data only."""

import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    """Return the last plot of a raw file as {name: array}."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RawError(f"{path}: {error}") from error
    if b"\nBinary:\n" in content:
        return _binary(content, path)
    try:
        lines = content.decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise RawError(f"{path}: not an ASCII raw file") from error
    plots = _parse(lines, path)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots[-1]


def _parse(lines, path):
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        header = {}
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            if not _:
                raise RawError(f"{path}:{index + 1}: unreadable header line")
            header[key.strip()] = value.strip()
            index += 1
        if index == len(lines):
            raise RawError(f"{path}: header without variables")
        count, points = _shape(header, path)

        names = []
        index += 1
        for _ in range(count):
            fields = lines[index].split() if index < len(lines) else []
            if len(fields) < 3:
                raise RawError(f"{path}:{index + 1}: bad variable line")
            names.append(fields[1].lower())
            index += 1
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise RawError(f"{path}:{index + 1}: expected Values:")
        index += 1

        data = np.empty((points, count))
        for point in range(points):
            for variable in range(count):
                while index < len(lines) and not lines[index].strip():
                    index += 1
                if index >= len(lines):
                    raise RawError(f"{path}: truncated at point {point} of {points}")
                fields = lines[index].split()
                if variable == 0:
                    if len(fields) != 2 or fields[0] != str(point):
                        raise RawError(f"{path}:{index + 1}: garbled point line")
                    text = fields[1]
                else:
                    if len(fields) != 1:
                        raise RawError(f"{path}:{index + 1}: garbled value line")
                    text = fields[0]
                try:
                    data[point, variable] = float(text)
                except ValueError as error:
                    raise RawError(f"{path}:{index + 1}: garbled number") from error
                index += 1
        if not np.all(np.isfinite(data)):
            raise RawError(f"{path}: non-finite value")
        plots.append({name: data[:, column] for column, name in enumerate(names)})
    return plots


def _binary(content, path):
    """One plot of a binary raw file: a text header, then every point as float64 values."""
    head, _, body = content.partition(b"\nBinary:\n")
    try:
        lines = head.decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise RawError(f"{path}: unreadable header") from error
    header = {}
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [fields.split()[1].lower() for fields in lines[number + 1:] if len(fields.split()) >= 3]
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}:{number + 1}: unreadable header line")
        header[key.strip()] = value.strip()
    count, points = _shape(header, path)
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variable names for {count} variables")
    if len(body) < points * count * 8:
        raise RawError(f"{path}: truncated at point {len(body) // (8 * count)} of {points}")
    data = np.frombuffer(body[:points * count * 8], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: non-finite value")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _shape(header, path):
    """(variables, points) of a real plot from its header fields."""
    if "complex" in header.get("Flags", ""):
        raise RawError(f"{path}: complex data is not read here")
    try:
        return int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: bad header ({error})") from error
