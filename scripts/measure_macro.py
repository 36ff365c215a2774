"""Figures of the macro benches from their raw files."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spiceraw import RawError, read_raw  # noqa: E402
from waveform import MeasureError, crossings, first_crossing, value_at, worst  # noqa: E402

BITS = 16
TICK = 5e-9
FIRST_START = 10e-9
ACCESS = 8 * TICK


@dataclass
class Access:
    write: bool
    word: int
    data: int


CHECKER = 0x5555
INVERSE = 0xAAAA

SCHEDULES = {
    "rw": [Access(True, 15, CHECKER), Access(True, 14, INVERSE),
           Access(False, 15, CHECKER), Access(False, 14, INVERSE),
           Access(True, 15, INVERSE), Access(True, 14, CHECKER),
           Access(False, 14, CHECKER), Access(False, 15, INVERSE)],
    "access": [Access(True, 15, CHECKER), Access(True, 14, INVERSE),
               Access(False, 14, INVERSE), Access(False, 15, CHECKER),
               Access(False, 14, INVERSE), Access(False, 15, CHECKER)],
    # every write flips its word and every read moves every dout bit
    "power": [Access(True, 15, CHECKER), Access(False, 15, CHECKER),
              Access(True, 14, INVERSE), Access(False, 14, INVERSE),
              Access(True, 14, CHECKER), Access(False, 14, CHECKER),
              Access(True, 15, INVERSE), Access(False, 15, INVERSE)],
}


def first_writes(schedule):
    """{word: data} of the first write to each word."""
    found = {}
    for access in schedule:
        if access.write and access.word not in found:
            found[access.word] = access.data
    return found


def initial_words(schedule):
    """Each written word starts at the inverse of its first write, so that every first write flips it."""
    return {word: data ^ 0xFFFF for word, data in first_writes(schedule).items()}


def initial_dout(schedule):
    """dout starts at the inverse of the first read, so that the first read moves every bit."""
    for access in schedule:
        if not access.write:
            return access.data ^ 0xFFFF
    raise MeasureError("the schedule has no read")


def start_of(index):
    return FIRST_START + index * ACCESS


def bit(value, position):
    return (value >> position) & 1


def read_results(data, schedule, vdd, starts=None, masks=None):
    """Expected against read bits at the end of each read, one error a wrong or mid-rail bit.

    starts gives each access's start where they are not back to back, and masks the bits that hold a
    real cell in each access.
    """
    time = data["time"]
    errors = 0
    lines = []
    for index, access in enumerate(schedule):
        if access.write:
            continue
        start = starts[index] if starts is not None else start_of(index)
        mask = masks[index] if masks is not None else 0xFFFF
        sample = start + ACCESS - 0.5 * TICK
        word = 0
        for position in range(BITS):
            if not bit(mask, position):
                continue
            level = value_at(time, data[f"v(dout{position})"], sample)
            if 0.1 * vdd <= level <= 0.9 * vdd:
                errors += 1
                continue
            read = int(level > 0.9 * vdd)
            word |= read << position
            if read != bit(access.data, position):
                errors += 1
        lines.append(f"read {index} word {access.word}: expected {access.data & mask:04x} read {word:04x}")
    return errors, lines


def access_times(data, schedule, vdd):
    """Wordline clock edge to the last dout crossing of each read after a read of the other value."""
    time = data["time"]
    clock = data["v(clk)"]
    results = {}
    previous = None
    for index, access in enumerate(schedule):
        if access.write:
            continue
        if previous is not None and previous == access.data ^ 0xFFFF:
            start = start_of(index)
            edge = first_crossing(time, clock, vdd / 2, "rise", start + 2 * TICK - TICK / 2,
                                  start + 2 * TICK + TICK / 2)
            latest = 0.0
            for position in range(BITS):
                direction = "rise" if bit(access.data, position) else "fall"
                moment = first_crossing(time, data[f"v(dout{position})"], vdd / 2, direction,
                                        edge, start + ACCESS)
                latest = max(latest, moment - edge)
            results[f"read {index} word {access.word}"] = latest
        previous = access.data
    if not results:
        raise MeasureError("no read follows a read of the other value")
    return results


def bit_access(data, schedule, index, position, vdd):
    """(clock edge, dout crossing) of one bit in one read, in seconds."""
    time = data["time"]
    start = start_of(index)
    edge = first_crossing(time, data["v(clk)"], vdd / 2, "rise", start + 2 * TICK - TICK / 2,
                          start + 2 * TICK + TICK / 2)
    direction = "rise" if bit(schedule[index].data, position) else "fall"
    return edge, first_crossing(time, data[f"v(dout{position})"], vdd / 2, direction, edge, start + ACCESS)


def overlap_time(data, vdd):
    """Time with precharge and write driver both on."""
    time = data["time"]
    precharge_on = data["pre_n"] < 0.9 * vdd
    write_on = data["wen"] > 0.1 * vdd
    both = precharge_on & write_on
    steps = np.diff(time)
    return float(np.sum(steps * both[1:]))


def disturb_rise(data, schedule, node, stored, word, vdd):
    """Largest rise of a cell node from ground during reads of that word holding the given value."""
    time = data["time"]
    rise = 0.0
    for index, access in enumerate(schedule):
        if access.write or access.word != word or bit(access.data, BITS - 1) != stored:
            continue
        start = start_of(index)
        inside = (time >= start + TICK) & (time <= start + 5 * TICK)
        if not np.any(inside):
            raise MeasureError(f"no samples in read {index}")
        rise = max(rise, float(data[node][inside].max()))
    return rise


def wordline_pulses(data, vdd):
    total = 0
    for name, values in data.items():
        if re.fullmatch(r"wl\d+", name):
            total += len(crossings(data["time"], values, vdd / 2, "rise"))
    return total


def average_current(data, source, start, stop):
    time = data["time"]
    current = data[source]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples of {source} between {start:g} and {stop:g}")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def report(bench, folder, vdd):
    data = read_raw(folder / f"{bench}.raw")
    # ngspice writes vectors made by let under v(...) or i(...)
    data.update({name[2:-1]: values for name, values in list(data.items())
                 if name[:2] in ("v(", "i(") and name[2:-1] not in data})
    # access_waves is the access deck with column 15 saved, up to its read 3 of word 15
    schedule = SCHEDULES["access" if bench == "access_waves" else bench]
    figures = {}
    if bench == "rw":
        errors, lines = read_results(data, schedule, vdd)
        for line in lines:
            print(line)
        overlap = overlap_time(data, vdd)
        figures["read_errors"] = errors
        figures["overlap_ns"] = overlap * 1e9
        figures["errors"] = errors + (1 if overlap > 0 else 0)
        # imported here, because flip_level reaches this module through refresh
        from flip_level import flip_levels
        levels, seconds = flip_levels(folder, os.environ["SIGNOFF_NETLIST"], vdd)
        print(f"flip levels: {seconds:.2f} CPU seconds")
        figures["disturb_db_v"] = disturb_rise(data, schedule, "db15", 1, 15, vdd)
        figures["flip_db_v"] = levels["flip_db_v"]
        figures["disturb_d_v"] = disturb_rise(data, schedule, "d15", 0, 15, vdd)
        figures["flip_d_v"] = levels["flip_d_v"]
    elif bench == "access":
        errors, lines = read_results(data, schedule, vdd)
        for line in lines:
            print(line)
        times = access_times(data, schedule, vdd)
        for name, value in sorted(times.items()):
            print(f"{name}: {value * 1e9:.3f} ns")
        figures["read_errors"] = errors
        figures["access_ns"] = worst(times)[1] * 1e9
    elif bench == "access_waves":
        edge, valid = bit_access(data, schedule, 3, BITS - 1, vdd)
        figures["access15_ns"] = (valid - edge) * 1e9
    elif bench == "power":
        errors, lines = read_results(data, schedule, vdd)
        for line in lines:
            print(line)
        current = -average_current(data, "ivdd", start_of(0), start_of(len(schedule)))
        figures["read_errors"] = errors
        figures["wl_pulses"] = wordline_pulses(data, vdd)
        figures["uw"] = current * vdd * 1e6
    else:
        raise MeasureError(f"unknown bench {bench}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    bench = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        report(bench, folder, vdd)
    except (RawError, MeasureError, KeyError) as error:
        print(f"measure_macro: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
