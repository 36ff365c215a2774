"""python3 scripts/pair_table.py LOG RUN OUT"""

import re
import sys
from pathlib import Path

PAIR = re.compile(r"^pair (\w+) stored (\d), (\w+) then (\w+)(?:, (\w+))?: \(([\d.]+), ([\d.]+)\) fC( \(never flips\))?$",
                  re.M)
CEILING = 500.0


def read_pairs(text):
    pairs = {}
    for cell, stored, primary, secondary, when, _, high, never in PAIR.findall(text):
        key = (cell, int(stored), primary, secondary)
        pairs.setdefault(key, {})[when or "alone"] = "never" if never else f"{float(high):.1f}"
    if not pairs:
        raise SystemExit("pair_table: no pair lines in the log")
    return pairs


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    log, run, out = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    pairs = read_pairs(log.read_text(errors="replace"))

    thirteen = [[str(stored), primary, secondary, times.get("before", "-"), times.get("after", "-")]
                for (cell, stored, primary, secondary), times in sorted(pairs.items()) if cell == "cell13t"]
    dice = [[str(stored), primary, secondary, times.get("alone", "-")]
            for (cell, stored, primary, secondary), times in sorted(pairs.items()) if cell == "dice12t"]
    if not thirteen or not dice:
        raise SystemExit("pair_table: the log lacks the pairs of one cell")

    lines = [f".. written by scripts/pair_table.py from the strike2 log of {run}", ""]
    lines += table(f"Upsetting primary charge (fC) of every ordered pair of the 13T cell, {run}",
                   ["stored", "primary", "secondary", "10 ns before rfa", "after the refresh"], thirteen)
    lines += table(f"Upsetting primary charge (fC) of every ordered pair of the DICE reference, {run}",
                   ["stored", "primary", "secondary", "charge"], dice)
    lines.append(f"A pair that never flips up to {CEILING:g} fC is marked never.")
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
