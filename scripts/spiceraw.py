"""Reader for ngspice ASCII raw files."""

import numpy as np


class RawError(Exception):
    pass


def read_raw(path):
    """Return the last plot of an ASCII raw file as {name: array}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RawError(f"{path}: {error}") from error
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
        if "complex" in header.get("Flags", ""):
            raise RawError(f"{path}: complex data is not read here")
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError) as error:
            raise RawError(f"{path}: bad header ({error})") from error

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
