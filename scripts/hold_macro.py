"""Macro benches across refresh intervals: retention (critical path) and standby (whole macro).

The refresh timer is simulated alone at the corner first. Its tick, at the interval and width it gave,
is then replayed through a kit buffer into the macro core, whose refresh pulse generator, row drivers
and array are real. The timer inside the macro would hold every step of the macro to 20 ns and to the
timer's first-order solver.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import refresh  # noqa: E402
from measure_macro import (BITS, CHECKER, FIRST_START, INVERSE, TICK, Access, MeasureError,  # noqa: E402
                           average_current, bit, read_results)
from spiceraw import RawError, read_raw  # noqa: E402
from stimulus import cell_ic, idle_stimulus, initial_state, sense_ic, timed_stimulus  # noqa: E402
from waveform import crossings  # noqa: E402

ACCESS_TIME = 8 * TICK
RETENTION_INTERVALS = 5
STANDBY_INTERVALS = 2
FIRST_TICK = 150e-9
# The shunt alone lets gear's variable order run through a refresh of the whole macro at ff, which
# stopped with a too small step without it. With the timer's first-order options the critical macro
# had not held five intervals at tt in 90 minutes. With the armed row driver, retention at sf stopped
# with a too small step at an address buffer 2.4 us after a refresh; a 10 uV voltage tolerance and 50
# iterations a step ran it through.
HOLD_OPTIONS = ".option rshunt=1e13 vntol=1e-5 itl4=50"
# time points forced after each tick rise, past the widest rfa pulse
TICK_FOLLOW = 15e-9
# stored value with the larger cell leakage at ff 85 C
LEAKIER_VALUE = 1
# clock cycles in each window of standby_clock, and those left out at the start of each
CLOCKED_CYCLES = 200
SETTLE_CYCLES = 10

MACRO_PORTS = ("clk rst_n req we a0 a1 a2 a3 " + " ".join(f"din{bit}" for bit in range(BITS)) + " "
               + " ".join(f"dout{bit}" for bit in range(BITS)) + " busy vdd vddl 0")


def pattern(word):
    """Checkerboard on odd words and its inverse on even ones, so word 15 holds the checkerboard."""
    return CHECKER if word % 2 else INVERSE


def retention_schedule():
    """Words 15 and 14 written with a flip, then read with word 0, the far end of column 15.

    Word 0 is read after word 15, whose bit 15 differs from its own, so that every read moves
    every dout bit that it checks.
    """
    writes = [Access(True, 15, pattern(15)), Access(True, 14, pattern(14))]
    reads = [Access(False, 14, pattern(14)), Access(False, 15, pattern(15)), Access(False, 0, pattern(0))]
    return writes, reads


def read_masks(reads):
    """Checked dout bits of each read: every bit of words 14 and 15, bit 15 of word 0."""
    return [0xFFFF if access.word >= 14 else 1 << 15 for access in reads]


def watched_cells(critical):
    """(instance, stored value) of the cells whose a1 and a2 are followed."""
    cells = []
    if critical:
        for row in range(16):
            cells.append((f"xmacro.xcolumn15.xcell{row}", bit(pattern(row), 15)))
        for row in (14, 15):
            for column in (0, 7, 14):
                cells.append((f"xmacro.xcolumn{column}.xcell{row}", bit(pattern(row), column)))
    else:
        for row in (0, 8, 15):
            for column in (0, 15):
                cells.append((f"xmacro.xcolumn{column}.xcell{row}", LEAKIER_VALUE))
    return cells


def tick_source(env, interval, width, stop):
    """The timer's tick as a PWL source with a time point every 0.5 ns through each tick and the rfa
    pulse after it; with plain pulse corners the solver stepped over one tick of six at tt."""
    starts = []
    start = FIRST_TICK
    while start <= stop:
        starts.append(start)
        start += interval
    return tick_pwl(env, starts, width)


def tick_pwl(env, starts, width):
    """Ticks of the given width rising at the given times, through a kit buffer onto the tick node."""
    points = [(0.0, 0.0)]
    for start in starts:
        edges = [(start, 0.0), (start + 300e-12, env.vdd), (start + 300e-12 + width, env.vdd),
                 (start + 600e-12 + width, 0.0)]
        inner = [start + 500e-12 * step for step in range(1, int(TICK_FOLLOW / 500e-12))]
        for time in sorted({edge[0] for edge in edges} | set(inner)):
            level = np.interp(time, [edge[0] for edge in edges], [edge[1] for edge in edges])
            points.append((time, float(level)))
    pairs = [f"{time:.6e} {level:.4f}" for time, level in points]
    lines = ["vtick tick_src 0 pwl(" + " ".join(pairs[:6])]
    lines += ["+ " + " ".join(pairs[index:index + 6]) for index in range(6, len(pairs), 6)]
    lines[-1] += ")"
    return lines + ["xtick tick tick_src vdd 0 sg13g2_buf_1"]


def deck(env, title, macro, stimulus, cells, ticks, stop, maximum_step, options, extra=()):
    files = ["wire_loads.sp", "cell_loads.sp", "column.sp", "decoder.sp", "phase_buffers.sp"]
    lines = [f"* {title}"] + refresh.includes(env) + [".option reltol=1e-3", options]
    lines += [f".include {refresh.ROOT}/spice/{name}" for name in files]
    lines += [f".include {refresh.ROOT}/build/rtl/sequencer.spice",
              f".include {refresh.ROOT}/spice/{macro}.sp",
              stimulus] + ticks + [
              "vvdd vdd 0 {vdd}",
              "vvddl vddl 0 {vddl}",
              f"xmacro tick {MACRO_PORTS} {macro}_core",
              "cbusy busy 0 5f"]
    vectors = ["v(clk)", "v(tick)", "v(xmacro.rfa)", "i(vvdd)", "i(vvddl)"]
    vectors += [f"v(dout{position})" for position in range(BITS)]
    for instance, _ in cells:
        vectors += [f"v({instance}.a1)", f"v({instance}.a2)", f"v({instance}.n9)"]
    vectors += list(extra)
    # saves add up, so a long list goes in lines of 16, and write takes every saved vector
    saves = ["save " + " ".join(vectors[index:index + 16]) for index in range(0, len(vectors), 16)]
    lines += [".control", "set filetype=binary", *saves,
              f"tran 100p {stop:.6e} 0 {maximum_step:.3e}",
              "write hold.raw",
              f"echo {title} complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_macro(env, name, text):
    refresh.run(env.folder / name, name, text)
    return read_raw(env.folder / name / "hold.raw")


def ticks_in(data, vdd, start, stop):
    """Rising ticks in a window, each of which must have made its rfa pulse."""
    ticks = list(crossings(data["time"], data["v(tick)"], vdd / 2, "rise", start, stop))
    pulses = list(crossings(data["time"], data["v(xmacro.rfa)"], vdd / 2, "rise", start, stop))
    if len(pulses) != len(ticks):
        raise MeasureError(f"{len(ticks)} ticks made {len(pulses)} rfa pulses between {start:g} and {stop:g}")
    return ticks


def lowest_overdrive(data, cells, vdd, threshold, start, stop):
    """Lowest overdrive of M10 (stored 1) and M11 (stored 0) over a window, with the cell that has it."""
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    lowest = {"m10": (np.inf, ""), "m11": (np.inf, "")}
    for instance, stored in cells:
        if stored:
            drive = vdd - data[f"v({instance}.a1)"][inside] - threshold["m10"]
            key = "m10"
        else:
            drive = data[f"v({instance}.a2)"][inside] - data[f"v({instance}.n9)"][inside] - threshold["m11"]
            key = "m11"
        value = float(drive.min())
        if (value, instance) < lowest[key]:
            lowest[key] = (value, instance)
    return lowest


def retention(env):
    timer = refresh.timer(env)
    interval, width = timer["interval"], timer["width"]
    threshold = refresh.thresholds(env)
    writes, reads = retention_schedule()
    write_starts = [FIRST_START + index * ACCESS_TIME for index in range(len(writes))]
    read_start = FIRST_TICK + (RETENTION_INTERVALS + 0.9) * interval
    read_starts = [read_start + index * ACCESS_TIME for index in range(len(reads))]
    clock = [(FIRST_START, len(writes) * 8 + 2), (read_start, len(reads) * 8 + 2)]
    schedule = writes + reads
    stimulus = timed_stimulus("retention", write_starts + read_starts, schedule, clock=clock,
                              initial=initial_state(schedule, critical=True, core="xmacro"))
    cells = watched_cells(critical=True)
    stop = read_starts[-1] + ACCESS_TIME
    # d and db of both stored values, saved for the retention plot
    extra = [f"v(xmacro.xcolumn15.xcell{row}.{node})" for row in (14, 15) for node in ("d", "db")]
    data = run_macro(env, "retention", deck(env, "retention", "macro_critical", stimulus, cells,
                                            tick_source(env, interval, width, read_start), stop,
                                            maximum_step=interval / 50, options=HOLD_OPTIONS, extra=extra))

    # words 14 and 15 on every bit, word 0 on column 15, the only column with a cell in that row
    masks = read_masks(reads)
    errors, lines = read_results(data, reads, env.vdd, starts=read_starts, masks=masks)
    for line in lines:
        print(line)

    held = ticks_in(data, env.vdd, write_starts[-1] + ACCESS_TIME, read_start)
    if len(held) < RETENTION_INTERVALS + 1:
        raise MeasureError(f"{len(held)} refresh ticks in the hold, {RETENTION_INTERVALS + 1} needed")
    lowest = lowest_overdrive(data, cells, env.vdd, threshold, held[-2], held[-1])
    print(f"lowest m10 overdrive in {lowest['m10'][1]}, lowest m11 overdrive in {lowest['m11'][1]}")
    print(f"errors = {errors}")
    print(f"intervals = {len(held) - 1}")
    print(f"interval_us = {interval * 1e6:.4g}")
    print(f"hold_us = {(read_start - write_starts[-1] - ACCESS_TIME) * 1e6:.4g}")
    print(f"m10_overdrive_v = {lowest['m10'][0]:.4f}")
    print(f"m11_overdrive_v = {lowest['m11'][0]:.4f}")


def leakier_initial():
    initial = []
    for column in range(BITS):
        for row in range(16):
            initial.append(cell_ic(f"xmacro.xcolumn{column}.xcell{row}", LEAKIER_VALUE))
        initial.append(sense_ic(column, 0, "xmacro"))
    return initial


def standby(env):
    timer = refresh.timer(env)
    interval, width, timer_current = timer["interval"], timer["width"], timer["current"]
    initial = leakier_initial()
    stop = FIRST_TICK + (STANDBY_INTERVALS + 0.5) * interval
    cells = watched_cells(critical=False)
    data = run_macro(env, "standby", deck(env, "standby", "macro", idle_stimulus(initial), cells,
                                          tick_source(env, interval, width, stop), stop,
                                          maximum_step=interval / 50, options=HOLD_OPTIONS))
    held = ticks_in(data, env.vdd, 0, stop)
    if len(held) < STANDBY_INTERVALS + 1:
        raise MeasureError(f"{len(held)} refresh ticks, {STANDBY_INTERVALS + 1} needed")
    first, last = held[0], held[STANDBY_INTERVALS]

    def supply(start, stop):
        return -(average_current(data, "i(vvdd)", start, stop) + average_current(data, "i(vvddl)", start, stop))

    total = supply(first, last)
    # the second half of an interval, away from its refresh pulse, is leakage alone
    quiet = supply(first + 0.5 * interval, first + 0.95 * interval)
    print(f"interval_us = {interval * 1e6:.4g}")
    print(f"vddl_ua = {-average_current(data, 'i(vvddl)', first, last) * 1e6:.4f}")
    print(f"quiet_ua = {quiet * 1e6:.4f}")
    print(f"refresh_ua = {(total - quiet) * 1e6:.4f}")
    print(f"timer_ua = {timer_current * 1e6:.4f}")
    # the timer is replayed, so its own current, from the run alone, is added
    print(f"leak_ua = {(total + timer_current) * 1e6:.4f}")


def standby_clock(env):
    """Standby with the clock running through the second of two equal windows in the middle of the first
    interval; the first, with the clock stopped, is the reference."""
    timer = refresh.timer(env)
    interval, width = timer["interval"], timer["width"]
    quiet_start = FIRST_TICK + 0.5 * interval
    clock_start = quiet_start + CLOCKED_CYCLES * TICK
    stop = clock_start + CLOCKED_CYCLES * TICK
    cells = watched_cells(critical=False)
    data = run_macro(env, "standby_clock", deck(env, "standby_clock", "macro",
                                                idle_stimulus(leakier_initial(), clock_from=clock_start), cells,
                                                tick_source(env, interval, width, stop), stop,
                                                maximum_step=interval / 50, options=HOLD_OPTIONS))
    if not ticks_in(data, env.vdd, 0, stop):
        raise MeasureError("no refresh tick before the windows")
    clocks = crossings(data["time"], data["v(clk)"], env.vdd / 2, "rise", quiet_start, stop)
    if len(clocks) != CLOCKED_CYCLES:
        raise MeasureError(f"{len(clocks)} clock edges in the clocked window, {CLOCKED_CYCLES} expected")

    # the first cycles of each window are left out, so both averages cover the same whole cycles
    skip = SETTLE_CYCLES * TICK
    windows = {"quiet": (quiet_start + skip, clock_start), "clock": (clock_start + skip, stop)}
    figures = {}
    for window, (start, end) in windows.items():
        for supply in ("vdd", "vddl"):
            figures[f"{supply}_{window}_ua"] = -average_current(data, f"i(v{supply})", start, end) * 1e6
    print(f"interval_us = {interval * 1e6:.4g}")
    print(f"clock_cycles = {CLOCKED_CYCLES - SETTLE_CYCLES}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    extra = {supply: figures[f"{supply}_clock_ua"] - figures[f"{supply}_quiet_ua"] for supply in ("vdd", "vddl")}
    print(f"clock_vdd_ua = {extra['vdd']:.4f}")
    print(f"clock_vddl_ua = {extra['vddl']:.4f}")


def main():
    bench = sys.argv[1]
    status = 0
    try:
        env = refresh.environment()
        {"retention": retention, "standby": standby, "standby_clock": standby_clock}[bench](env)
    except (refresh.SimulationError, MeasureError, RawError, KeyError) as error:
        print(f"hold_macro: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_minutes = {refresh.cpu_minutes():.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
