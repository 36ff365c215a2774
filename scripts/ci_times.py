"""CPU minutes of each bench of a signoff run, from the logs that its runs left."""

import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"Total elapsed time \(seconds\)\s*=\s*([\d.]+)")
COMMAND = re.compile(r"^cpu_minutes = ([\d.]+)", re.M)


def bench_minutes(folder):
    """(minutes, runs) of one bench folder; runs without a figure are counted apart."""
    minutes, runs, unread = 0.0, 0, 0
    for log in sorted(folder.rglob("run.log")) + sorted(folder.rglob("command.log")):
        runs += 1
        text = log.read_text(errors="replace")
        found = ELAPSED.findall(text) if log.name == "run.log" else COMMAND.findall(text)
        if not found:
            unread += 1
            continue
        value = float(found[-1])
        minutes += value / 60 if log.name == "run.log" else value
    return minutes, runs, unread


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    total = 0.0
    for spec in sorted(root.glob("*/spec")):
        for folder in sorted(path for path in spec.iterdir() if path.is_dir()):
            minutes, runs, unread = bench_minutes(folder)
            total += minutes
            note = f", {unread} runs without a time" if unread else ""
            print(f"ci: {spec.parent.name} {folder.name}: {minutes:.1f} CPU min in {runs} runs{note}")
    print(f"ci: benches {total:.1f} CPU min in all")


if __name__ == "__main__":
    main()
