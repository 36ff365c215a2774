"""Figures of the cellrw_rfa bench from its raw file: read errors, bitline splits and the read wordlines."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spiceraw import RawError, read_raw  # noqa: E402
from waveform import MeasureError, crossings, first_crossing, value_at  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cellrw_rfa.sp"
ACCESS = 40e-9
FIRST_READ = 90e-9
EDGE = 10e-9
TICK = 5e-9
UNITS = {"": 1.0, "n": 1e-9, "p": 1e-12}


def deck_parameter(text, name):
    found = re.search(rf"\b{name}=([0-9.]+)([np]?)\b", text)
    if not found:
        raise MeasureError(f"{DECK.name} has no parameter {name}")
    return float(found.group(1)) * UNITS[found.group(2)]


def reads(text, stop):
    """(start, word, lead) of each read that the run holds whole."""
    first = deck_parameter(text, "lead_first")
    step = deck_parameter(text, "lead_step")
    found = []
    index = 0
    while FIRST_READ + (index + 1) * ACCESS <= stop + 1e-12:
        found.append((FIRST_READ + index * ACCESS, 15 if index % 2 == 0 else 14, first + index * step))
        index += 1
    if not found:
        raise MeasureError("the run holds no whole read")
    return found


def read_figures(data, start, word, vdd):
    """Wordline and split figures of one read, and its dout levels."""
    time = data["time"]
    edge = first_crossing(time, data["v(wl_en_source)"], vdd / 2, "rise", start + EDGE - 1e-9,
                          start + EDGE + 1e-9)
    wordline = data[f"v(wl{word})"]
    rise = first_crossing(time, wordline, vdd / 2, "rise", edge, start + 4 * TICK)
    fall = first_crossing(time, wordline, vdd / 2, "fall", rise, start + 5 * TICK)
    inside = (time >= edge) & (time <= start + 5 * TICK)
    peak = float(wordline[inside].max())
    se = first_crossing(time, data["v(se)"], vdd / 2, "rise", start + 3 * TICK - 1e-9, start + 4 * TICK)
    splits = {}
    for column in ("a", "b"):
        splits[column] = (value_at(time, data[f"v(xcolumn_{column}.bl)"], se)
                          - value_at(time, data[f"v(xcolumn_{column}.blb)"], se))
    kicked = value_at(time, data[f"v(xrow{word}.en_d)"], edge) > vdd / 2
    sample = start + ACCESS - TICK / 2
    dout = {column: value_at(time, data[f"v(dout_{column})"], sample) for column in ("a", "b")}
    return edge, rise - edge, fall - rise, peak, splits, kicked, dout


def report(folder, vdd):
    text = DECK.read_text()
    data = read_raw(folder / "cellrw_rfa.raw")
    errors = 0
    smallest = np.inf
    latest = 0.0
    narrowest = np.inf
    kicks = 0
    for start, word, lead in reads(text, float(data["time"][-1])):
        edge, delay, width, peak, splits, kicked, dout = read_figures(data, start, word, vdd)
        expected = {"a": 1 if word == 15 else 0, "b": 0 if word == 15 else 1}
        marks = []
        for column in ("a", "b"):
            level = dout[column]
            wrong = not (level > 0.9 * vdd if expected[column] else level < 0.1 * vdd)
            errors += wrong
            signed = splits[column] if expected[column] else -splits[column]
            smallest = min(smallest, signed)
            marks.append(f"{column} {expected[column]} split {1000 * signed:.0f} mV"
                         f" dout {level:.3f} V{' WRONG' if wrong else ''}")
        latest = max(latest, delay)
        narrowest = min(narrowest, width)
        kicks += kicked
        print(f"read word {word} at {1e9 * start:.0f} ns, tick {1e9 * lead:.2f} ns before the edge"
              f"{', kick in place at the edge' if kicked else ''}: wordline {1e9 * delay:.2f} ns after the"
              f" edge, {1e9 * width:.2f} ns wide, peak {peak:.3f} V; " + "; ".join(marks))
    print(f"errors = {errors}")
    print(f"split_min_mv = {1000 * smallest:.1f}")
    print(f"wordline_delay_max_ns = {1e9 * latest:.3f}")
    print(f"wordline_width_min_ns = {1e9 * narrowest:.3f}")
    print(f"kicks_at_edge = {kicks}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        report(folder, vdd)
    except (RawError, MeasureError, KeyError) as error:
        print(f"cellrw_rfa: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
