"""Full 16-word pattern on the whole array, with refresh pulses placed into its accesses."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import refresh  # noqa: E402
import strike  # noqa: E402
from hold_macro import deck, pattern, run_macro, tick_pwl  # noqa: E402
from measure_macro import (ACCESS, BITS, FIRST_START, TICK, Access, MeasureError, bit, overlap_time,  # noqa: E402
                           read_results)
from spiceraw import RawError  # noqa: E402
from stimulus import cell_ic, sense_ic, timed_stimulus  # noqa: E402
from waveform import crossings, value_at  # noqa: E402

WORDS = 16
# macro benches' operating point, as in rw (gmin stepping from the start)
OPTIONS = ".option noopiter gminfactor=2"
# rw's step limit; with a whole tick the clock buffer's input edge stopped segments with a time step
# too small, and the hold benches' node shunt made that come sooner (design notes, Full 16-word pattern)
MAXIMUM_STEP = 100e-12
# (access index, tick rise after its start); the ticks are placed by hand, not timed by the refresh
# timer, whose interval is 30 us or more
TICKS = [(5, 2 * TICK + 1e-9),     # write of word 5: its wordline
         (12, 4 * TICK + 1e-9),    # write of word 12: its own refresh after the wordline falls
         (25, TICK + 1e-9),        # read of word 9: its own refresh in tick 1
         (30, 2 * TICK + 1e-9),    # read of word 14: its wordline
         (35, 3 * TICK + 1e-9),    # write of the inverse into word 3: mid-write
         (52, 3 * TICK + 1e-9)]    # read of word 11 in the second pass: sensing
# The 64 accesses run as four segments of 16 in parallel. Each starts by .ic from the words that the
# segments before it leave, and ends with every cell's d checked against its word, so a write is
# proved in its own segment even where no read follows it there.
SEGMENT = 16


def schedule():
    first = [Access(True, word, pattern(word)) for word in range(WORDS)]
    first += [Access(False, word, pattern(word)) for word in range(WORDS)]
    second = [Access(True, word, pattern(word) ^ 0xFFFF) for word in range(WORDS)]
    second += [Access(False, word, pattern(word) ^ 0xFFFF) for word in reversed(range(WORDS))]
    return first + second


def words_before(accesses, count):
    """Contents of every word before access count; each starts at the inverse of its first write."""
    words = {}
    for access in accesses:
        if access.write and access.word not in words:
            words[access.word] = access.data ^ 0xFFFF
    for access in accesses[:count]:
        if access.write:
            words[access.word] = access.data
    return words


def cell(row, column):
    return f"xmacro.xcolumn{column}.xcell{row}"


def segment_job(arguments):
    env, index, accesses, width = arguments
    first = index * SEGMENT
    part = accesses[first:first + SEGMENT]
    words = words_before(accesses, first)
    reads = [access for access in part if not access.write]
    dout = reads[0].data ^ 0xFFFF if reads else 0
    initial = [cell_ic(cell(row, column), bit(words[row], column)) for column in range(BITS) for row in range(WORDS)]
    initial += [sense_ic(column, bit(dout, column), "xmacro") for column in range(BITS)]

    starts = [FIRST_START + position * ACCESS for position in range(len(part))]
    stimulus = timed_stimulus(f"pattern16 segment {index}", starts, part, initial=initial)
    ticks = [starts[position - first] + offset for position, offset in TICKS if first <= position < first + SEGMENT]
    stop = starts[-1] + ACCESS
    nodes = [f"v({cell(row, column)}.d)" for column in range(BITS) for row in range(WORDS)]
    extra = ["v(xmacro.pre_n)", "v(xmacro.wen)"] + nodes
    name = f"pattern16_{index}"
    data = run_macro(env, name, deck(env, name, "macro", stimulus, [], tick_pwl(env, ticks, width), stop,
                                     maximum_step=MAXIMUM_STEP, options=OPTIONS, extra=extra))

    lines = []
    pulses = list(crossings(data["time"], data["v(xmacro.rfa)"], env.vdd / 2, "rise", 0, stop))
    if len(pulses) != len(ticks):
        raise MeasureError(f"segment {index}: {len(ticks)} placed ticks made {len(pulses)} rfa pulses")
    read_errors, read_lines = read_results(data, part, env.vdd) if reads else (0, [])
    lines += [f"segment {index} {line}" for line in read_lines]

    # every cell at the end against its word
    held = words_before(accesses, first + len(part))
    state_errors = 0
    for column in range(BITS):
        for row in range(WORDS):
            level = value_at(data["time"], data[f"v({cell(row, column)}.d)"], stop)
            expected = bit(held[row], column)
            if not (level > 0.9 * env.vdd if expected else level < 0.1 * env.vdd):
                state_errors += 1
                lines.append(f"segment {index} word {row} bit {column}: d {level:.3f} V, {expected} expected")
    data["pre_n"], data["wen"] = data["v(xmacro.pre_n)"], data["v(xmacro.wen)"]
    overlap = overlap_time(data, env.vdd)
    return {"lines": lines, "reads": len(reads), "read_errors": read_errors, "state_errors": state_errors,
            "overlap": overlap, "pulses": len(pulses)}


def run(env):
    accesses = schedule()
    width = refresh.timer(env)["width"]
    jobs = [(env, index, accesses, width) for index in range(len(accesses) // SEGMENT)]
    results = strike.in_parallel(segment_job, jobs, strike.workers())
    for result in results:
        for line in result["lines"]:
            print(line)
    read_errors = sum(result["read_errors"] for result in results)
    state_errors = sum(result["state_errors"] for result in results)
    overlap = sum(result["overlap"] for result in results)
    print(f"reads = {sum(result['reads'] for result in results)}")
    print(f"rfa_pulses = {sum(result['pulses'] for result in results)}")
    print(f"read_errors = {read_errors}")
    print(f"state_errors = {state_errors}")
    print(f"overlap_ns = {overlap * 1e9:.4f}")
    print(f"errors = {read_errors + state_errors + (1 if overlap > 0 else 0)}")


def main():
    status = 0
    try:
        run(refresh.environment())
    except (refresh.SimulationError, MeasureError, RawError, KeyError, strike.StrikeError) as error:
        print(f"pattern16: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_minutes = {refresh.cpu_minutes():.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
