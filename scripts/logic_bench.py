"""Logic testbench and reset test of the sequencer around the real-number model, in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "tests" / "cases" / "model_figures_tt.txt"
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "loftra_model.sv"]
# every figure that each testbench prints exactly once
BENCHES = {"logic_tb": ("checks", "accesses", "reads_checked", "cut_writes", "timer_ticks", "failures"),
           "reset_tb": ("resets", "unknown_outputs")}
# the figure that counts the FAIL lines of each
JUDGED = {"logic_tb": "failures", "reset_tb": "unknown_outputs"}
TIME_LIMIT_S = 300
SHOWN_FAILURES = 20

VALUE = re.compile(r"(\w+) = (\d+)")
FAILURE = re.compile(r"FAIL .+")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class BenchError(Exception):
    pass


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not end within {TIME_LIMIT_S} s") from None
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {folder / log}:\n{text[-2000:]}")
    return text


def parse(name, text):
    """Figures and failure lines of one testbench log; any other line, a missing or repeated figure or
    a missing $finish is an error."""
    figures, failures, finished = {}, [], False
    for line in text.splitlines():
        value = VALUE.fullmatch(line)
        if value and value[1] in BENCHES[name] and value[1] not in figures:
            figures[value[1]] = int(value[2])
        elif FAILURE.fullmatch(line):
            failures.append(line)
        elif FINISH.fullmatch(line) and not finished:
            finished = True
        else:
            raise BenchError(f"{name}: unread line: {line}")
    missing = [figure for figure in BENCHES[name] if figure not in figures]
    if missing or not finished:
        raise BenchError(f"{name}: no {' or '.join(missing or ['$finish'])} in its log")
    if figures[JUDGED[name]] != len(failures):
        raise BenchError(f"{name}: {JUDGED[name]} is {figures[JUDGED[name]]} against {len(failures)} FAIL lines")
    return figures, failures


def bench(name, folder):
    program = f"{name}.vvp"
    sources = [*map(str, SOURCES), str(ROOT / "model" / f"{name}.sv")]
    run(["iverilog", "-g2012", "-o", program, "-s", name, *sources], folder, f"{name}.build.log")
    text = run(["vvp", "-n", program, f"+figures={FIGURES}"], folder, f"{name}.log")
    return parse(name, text)


def main():
    global FIGURES
    if len(sys.argv) > 1:
        FIGURES = Path(sys.argv[1]).resolve()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    if not FIGURES.is_file():
        print(f"logic: no figures file {FIGURES}", file=sys.stderr)
        return 1

    results = {}
    try:
        for name in BENCHES:
            results[name] = bench(name, folder)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, (figures, failures) in results.items():
        for line in failures[:SHOWN_FAILURES]:
            print(f"{name}: {line}", file=sys.stderr)
        if len(failures) > SHOWN_FAILURES:
            print(f"{name}: {len(failures) - SHOWN_FAILURES} more in {folder / name}.log", file=sys.stderr)
        for figure, value in figures.items():
            print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
