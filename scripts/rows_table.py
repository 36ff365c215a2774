"""python3 scripts/rows_table.py VALUES_CSV RUN OUT"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (ROOT / "signoff" / "loftra.limits.toml", ROOT / "signoff" / "loftra.toml")


def rows():
    found = {}
    for path in CONFIGS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found[row["name"]] = row
    return found


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}".strip())
    return ", ".join(parts)


def grouped(measured, spec):
    """Mismatch samples of one row and condition as one entry with the worst value."""
    found = {}
    for entry in measured:
        where, _, sample = entry["where"].partition(" sample ")
        key = (entry["row"], where)
        entry = dict(entry, where=where, samples=1 if sample else 0)
        if key not in found:
            found[key] = entry
            continue
        kept = found[key]
        worse = max if "max" in spec.get(entry["row"], {}) else min
        value = worse(float(kept["value"]), float(entry["value"]))
        found[key] = dict(kept, value=str(value), samples=kept["samples"] + entry["samples"])
    for entry in found.values():
        if entry["samples"]:
            entry["where"] += f", worst of {entry['samples']} samples"
    return list(found.values())


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    values, run, out = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    spec = rows()
    with values.open(newline="") as handle:
        measured = list(csv.DictReader(handle))
    if not measured:
        raise SystemExit(f"rows_table: no values in {values}")

    measured = grouped(measured, spec)
    lines = [f".. written by scripts/rows_table.py from spec/values.csv of {run}", "",
             f".. list-table:: Specification rows, {run}", "   :header-rows: 1", "",
             "   * - row", "     - limit", "     - where", "     - measured", "     - netlist label"]
    for entry in measured:
        row = spec.get(entry["row"])
        if row is None:
            raise SystemExit(f"rows_table: {entry['row']} is in no configuration")
        value = float(entry["value"])
        lines += [f"   * - {entry['row']}", f"     - {limit(row)}", f"     - {entry['where']}",
                  f"     - {value:g} {entry['unit']}".rstrip(), f"     - {entry['netlist']}"]
    missing = sorted(set(spec) - {entry["row"] for entry in measured})
    if missing:
        lines += ["", f"Rows with no value in {run}: {', '.join(missing)}."]
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
