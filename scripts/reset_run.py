"""Reset at each tick of a write and of a read on the critical macro slice, then standby and read-back."""

import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import refresh  # noqa: E402
from measure_macro import (ACCESS, BITS, CHECKER, FIRST_START, INVERSE, TICK, Access, MeasureError,  # noqa: E402
                           average_current, bit, read_results)
from spiceraw import RawError, read_raw  # noqa: E402
from stimulus import initial_state, timed_stimulus  # noqa: E402
from waveform import value_at  # noqa: E402

KINDS = ("write", "read")
TICKS = range(8)
CUT_START = FIRST_START + 2 * ACCESS
# rst_n falls a quarter tick after the clock edge that starts the tick and stays low for one clock
RESET_DELAY = TICK / 4
CLOCK_CYCLES = 25
QUIET = (145e-9, 185e-9)
READ_START = 200e-9
STOP = READ_START + 2 * ACCESS + 2e-9
CORE = "xmacro.xcore"
MACRO_PORTS = ("clk rst_n req we a0 a1 a2 a3 " + " ".join(f"din{bit}" for bit in range(BITS)) + " "
               + " ".join(f"dout{bit}" for bit in range(BITS)) + " busy vdd vddl 0")
SPICE_FILES = ("wire_loads.sp", "cell_loads.sp", "column.sp", "decoder.sp", "phase_buffers.sp")
FLOP = re.compile(r"^x\S+ (\S+) clk \S+ rst_n vddl vss sg13g2_dfrbpq?_1$", re.M)


def schedule(kind):
    """Words 15 and 14 written, the cut access on word 15, then both read back.

    The read-backs of a cut read start with word 14, and dout starts at the checkerboard, so that each
    read-back moves every dout bit whether or not the cut read reached its sense enable.
    """
    writes = [Access(True, 15, CHECKER), Access(True, 14, INVERSE)]
    if kind == "write":
        return writes + [Access(True, 15, INVERSE)], [Access(False, 15, CHECKER), Access(False, 14, INVERSE)], INVERSE
    return writes + [Access(False, 15, CHECKER)], [Access(False, 14, INVERSE), Access(False, 15, CHECKER)], CHECKER


def stimulus(kind, tick):
    accesses, reads, dout = schedule(kind)
    starts = [FIRST_START + index * ACCESS for index in range(len(accesses))]
    read_starts = [READ_START + index * ACCESS for index in range(len(reads))]
    fall = CUT_START + tick * TICK + RESET_DELAY
    clock = [(FIRST_START, CLOCK_CYCLES), (READ_START, 2 * 8 + 1)]
    # req falls after the start edge of the cut access, so that no access follows the reset
    requests = [(0, 1), (CUT_START + TICK / 2, 0), (READ_START - 2 * TICK, 1), (read_starts[-1] + 4 * TICK, 0)]
    return timed_stimulus(f"reset_run {kind} {tick}", starts + read_starts, accesses + reads, clock=clock,
                          initial=initial_state(accesses + reads, critical=True, dout=dout),
                          requests=requests, resets=[(fall, fall + TICK)])


def sequencer_flops():
    text = (refresh.ROOT / "build" / "rtl" / "sequencer.spice").read_text()
    # the output flops are watched on their ports, outside the sequencer
    ports = set(re.search(r"^\.subckt sequencer (.*)$", text, re.M).group(1).split())
    found = [net for net in FLOP.findall(text) if net not in ports]
    if not found:
        raise MeasureError("no inner flip-flop in build/rtl/sequencer.spice")
    return [f"{CORE}.xsequencer.{net}" for net in found]


def watched_nodes():
    """Nodes that must sit at a rail in standby after the reset."""
    nodes = [f"{CORE}.{name}" for name in ("pre_n", "wen", "rs", "wl_en", "se", "rfp", "rfa")]
    nodes += ["busy"] + sequencer_flops()
    for row in (14, 15):
        nodes += [f"{CORE}.{line}{row}" for line in ("wl", "wlb", "rf", "rfb")]
    for column in (0, 15):
        nodes += [f"{CORE}.xcolumn{column}.{line}" for line in ("bl", "blb", "wcb")]
    nodes += [f"dout{column}" for column in range(BITS)]
    nodes += cell_nodes()
    return nodes


def cell_nodes():
    return [f"{CORE}.xcolumn{column}.xcell{row}.{node}" for row in (14, 15) for column in range(BITS)
            for node in ("d", "db")]


def deck(env, kind, tick):
    lines = [f"* reset during a {kind} at tick {tick}"] + refresh.includes(env)
    lines += [".option reltol=1e-3 rshunt=1e13", ".option noopiter gminfactor=2"]
    lines += [f".include {refresh.ROOT}/spice/{name}" for name in SPICE_FILES]
    lines += [f".include {refresh.ROOT}/build/rtl/sequencer.spice",
              f".include {refresh.ROOT}/spice/macro_critical.sp",
              stimulus(kind, tick),
              "vvdd vdd 0 {vdd}",
              "vvddl vddl 0 {vddl}",
              f"xmacro {MACRO_PORTS} macro_critical",
              "cbusy busy 0 5f"]
    vectors = ["v(clk)", "v(rst_n)", "i(vvdd)", "i(vvddl)"] + [f"v({node})" for node in watched_nodes()]
    vectors += [f"v({CORE}.xcolumn15.xcell15.{node})" for node in ("a1", "a2")]
    # saves add up, so a long list goes in lines of 16
    saves = ["save " + " ".join(vectors[index:index + 16]) for index in range(0, len(vectors), 16)]
    lines += [".control", "set filetype=binary", *saves,
              f"tran 100p {STOP:.6e} 0 500p",
              "write reset.raw",
              "rusage all",
              "echo reset complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def case_name(kind, tick):
    return f"{kind}{tick}"


def simulate(job):
    env, kind, tick = job
    folder = env.folder / case_name(kind, tick)
    try:
        refresh.run(folder, "reset", deck(env, kind, tick))
    except refresh.SimulationError as error:
        return str(error)
    return ""


def word_errors(data, access, start, vdd):
    errors, lines = read_results(data, [access], vdd, starts=[start])
    return errors, lines[0]


def judge(env, kind, tick):
    """Figures of one case from its raw file."""
    vdd = env.vdd
    data = read_raw(env.folder / case_name(kind, tick) / "reset.raw")
    accesses, reads, _ = schedule(kind)
    time = data["time"]
    moment = QUIET[1]
    figures = {}

    # a cut write may leave its word old or new, but whole, and its neighbour old
    starts = [READ_START + index * ACCESS for index in range(len(reads))]
    errors = 0
    notes = []
    expected = {15: CHECKER, 14: INVERSE}
    for access, start in zip(reads, starts):
        found, line = word_errors(data, access, start, vdd)
        notes.append(line)
        if kind == "write" and access.word == 15:
            figures["new_errors"], _ = word_errors(data, Access(False, 15, accesses[-1].data), start, vdd)
            if figures["new_errors"] < found:
                found = figures["new_errors"]
                expected[15] = accesses[-1].data
        errors += found
    figures["errors"] = errors

    cell_errors = 0
    for row, word in expected.items():
        for column in range(BITS):
            level = value_at(time, data[f"v({CORE}.xcolumn{column}.xcell{row}.d)"], moment)
            if 0.1 * vdd < level < 0.9 * vdd or int(level > vdd / 2) != bit(word, column):
                cell_errors += 1
    figures["cell_errors"] = cell_errors

    unknown = []
    for node in watched_nodes():
        level = value_at(time, data[f"v({node})"], moment)
        if 0.1 * vdd < level < 0.9 * vdd:
            unknown.append(f"{node.replace(CORE + '.', '')} {level:.3f} V")
    figures["unknown"] = len(unknown)
    figures["quiet_ua"] = -(average_current(data, "i(vvdd)", *QUIET)
                            + average_current(data, "i(vvddl)", *QUIET)) * 1e6
    figures["a1_v"] = value_at(time, data[f"v({CORE}.xcolumn15.xcell15.a1)"], moment)
    figures["a2_v"] = value_at(time, data[f"v({CORE}.xcolumn15.xcell15.a2)"], moment)
    return figures, notes, unknown


def chosen_cases():
    """Every case, or those named in RESET_CASES (write3,read5) for a rerun."""
    cases = [(kind, tick) for kind in KINDS for tick in TICKS]
    text = os.environ.get("RESET_CASES", "")
    if not text:
        return cases
    names = text.split(",")
    unknown = set(names) - {case_name(*case) for case in cases}
    if unknown:
        raise MeasureError(f"RESET_CASES names no case {', '.join(sorted(unknown))}")
    return [case for case in cases if case_name(*case) in names]


def workers():
    text = os.environ.get("RESET_WORKERS", "2")
    if not text.isdigit() or int(text) < 1:
        raise MeasureError(f"RESET_WORKERS is {text!r}")
    return int(text)


def main():
    try:
        env = refresh.environment()
        count = workers()
        cases = chosen_cases()
        watched_nodes()
    except (refresh.SimulationError, MeasureError, OSError) as error:
        print(f"reset_run: {error}", file=sys.stderr)
        return 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=count) as pool:
        failures = list(pool.map(simulate, [(env, kind, tick) for kind, tick in cases]))

    status = 0
    misses = 0
    totals = {"errors": 0, "unknown": 0}
    quiet = []
    for (kind, tick), failure in zip(cases, failures):
        name = case_name(kind, tick)
        if failure:
            print(f"reset_run: {name}: {failure}", file=sys.stderr)
            status = 1
            continue
        try:
            figures, notes, unknown = judge(env, kind, tick)
        except (RawError, MeasureError, KeyError) as error:
            print(f"reset_run: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        for note in notes:
            print(f"{kind} tick {tick}: {note}")
        if unknown:
            print(f"{kind} tick {tick}: between the rails: {', '.join(unknown)}")
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.6g}")
        totals["errors"] += figures["errors"]
        totals["unknown"] += figures["unknown"]
        quiet.append(figures["quiet_ua"])
        if figures["errors"] or figures["unknown"] or figures["cell_errors"]:
            misses += 1
    if quiet:
        print(f"quiet_ua_max = {max(quiet):.6g}")
        print(f"quiet_ua_min = {min(quiet):.6g}")
    print(f"errors = {totals['errors']}")
    print(f"unknown = {totals['unknown']}")
    print(f"misses = {misses}")
    print(f"cases = {failures.count('')}")
    print(f"cpu_minutes = {refresh.cpu_minutes():.2f}")
    # a case that misses is kept and reported, and fails the run as a failed simulation does
    return 1 if status or misses else 0


if __name__ == "__main__":
    sys.exit(main())
