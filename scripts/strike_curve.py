"""Upsetting primary charge against the secondary ratio, on the weakest pair of each cell."""

import concurrent.futures
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strike  # noqa: E402
from strike2 import cpu_minutes, pair_name  # noqa: E402

RATIOS = (0.0, 0.15, 0.3, 0.5, 0.75, 1.0)
RESOLUTION_FC = 1.0
# (cell, stored, primary node, secondary node) of the weakest pairs found by strike2 at ss
PAIRS = (("cell13t", 0, "d", "a2"), ("dice12t", 0, "x1", "x4"))
COLUMNS = ("cell", "when", "ratio", "held_fc", "upset_fc")


def find_pair(cell, stored, primary, secondary):
    for pair in strike.ordered_pairs(cell, stored):
        if pair[0][0] == primary and pair[1][0] == secondary:
            return pair
    raise strike.StrikeError(f"{cell} stored {stored} has no pair {primary} then {secondary}")


def runs(environment, prepared, ratios=RATIOS):
    """(cell, when, ratio, run) of every point; the 13T pair is struck before a refresh and after one."""
    folder = environment["folder"] / "strike_curve"
    found = []
    for cell, stored, primary, secondary in PAIRS:
        pair = find_pair(cell, stored, primary, secondary)
        levels = prepared.levels[(cell, stored, False)]
        if cell == "cell13t":
            timing = prepared.timing[stored]
            schedules = [("before", strike.refresh_strike(timing, timing.rfa_on - strike.BEFORE)),
                         ("after", strike.refresh_strike(timing, timing.refresh_off))]
        else:
            schedules = [("alone", strike.dice_strike())]
        for when, schedule in schedules:
            for ratio in ratios:
                name = pair_name(cell, stored, *pair, when) + f", ratio {ratio:g}"
                place = folder / f"{cell}_{when}_{ratio:g}"
                found.append((cell, when, ratio, strike.PairRun(name, place, cell, stored, *pair, schedule, levels,
                                                                environment, ratio=ratio)))
    return found


def search_job(run):
    return strike.refine(run, strike.coarse_bracket(run), RESOLUTION_FC)


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)


def read_table(path):
    """Rows of a curve table as dicts, with the ratio and both charges as floats."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        rows = []
        for line in reader:
            row = dict(line)
            for key in ("ratio", "held_fc", "upset_fc"):
                row[key] = float(row[key])
            if row["held_fc"] > row["upset_fc"]:
                raise ValueError(f"{path}: held above upset in {line}")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def main():
    environment = strike.environment_from_signoff()
    count = strike.workers()
    try:
        prepared = strike.prepare(environment, count, dice=True)
        points = runs(environment, prepared)
        with concurrent.futures.ProcessPoolExecutor(max_workers=count) as pool:
            brackets = list(pool.map(search_job, [run for *_, run in points]))
    except strike.StrikeError as error:
        print(f"strike_curve: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return 1

    rows = []
    for (cell, when, ratio, run), (low, high) in zip(points, brackets):
        never = " (never flips)" if low >= strike.CEILING_FC else ""
        print(f"{run.name}: ({low:g}, {high:g}) fC{never}")
        rows.append((cell, when, ratio, low, high))
    write_table(environment["folder"] / "strike_curve.csv", rows)
    print(f"interval_us = {prepared.timing[0].interval * 1e6:.3f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
