"""Bench stimulus of the macro decks, written from the access schedules of measure_macro."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_macro import (ACCESS, BITS, FIRST_START, SCHEDULES, TICK, bit, initial_dout,  # noqa: E402
                           initial_words)

EDGE = 50e-12
RESET_RELEASE = 5e-9


def pwl(name, node, changes):
    """PWL source in units of vdd from (time, level) pairs, holding each level until the next."""
    points = []
    level = changes[0][1]
    points.append(f"0 {{vdd*{level}}}")
    for moment, new in changes[1:]:
        if new == level:
            continue
        points.append(f"{moment * 1e9:.3f}n {{vdd*{level}}}")
        points.append(f"{(moment + EDGE) * 1e9:.3f}n {{vdd*{new}}}")
        level = new
    text = f"v{name} {node} 0 pwl("
    lines = []
    for point in points:
        if len(text) + len(point) > 95:
            lines.append(text)
            text = "+"
        text += " " + point
    lines.append(text + " )")
    return "\n".join(lines)


def cell_levels(value):
    """Node levels of a holding cell just after a write of value."""
    if value:
        return {"d": "{vdd}", "db": "0", "a1": "{0.35*vdd}", "a2": "0", "x": "0"}
    return {"d": "0", "db": "{vdd}", "a1": "{vdd}", "a2": "{0.6*vdd}", "x": "{0.6*vdd}"}


def cell_ic(cell, value):
    return ".ic " + " ".join(f"v({cell}.{node})={level}" for node, level in cell_levels(value).items())


# instance path of the macro core, below the wrapper that adds the refresh timer
CORE = "xmacro.xcore"


def sense_ic(column, value, core=CORE):
    high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
    return f".ic v({core}.xcolumn{column}.xsense.q)={high} v({core}.xcolumn{column}.xsense.q_n)={low}"


def initial_state(schedule, critical, core=CORE, dout=None):
    """Every cell, and every sense amplifier's output latch, starts from .ic.

    The operating point at -40 C fails with floating a1 and a2, so each holding cell is given its
    levels. A written word starts at the inverse of its first write and dout at the inverse of the
    first read, unless dout is given; other cells start as a checkerboard.
    """
    words = initial_words(schedule)
    if dout is None:
        dout = initial_dout(schedule)
    out = []
    for column in range(BITS):
        rows = (14, 15) if critical and column < BITS - 1 else range(16)
        for row in rows:
            value = bit(words[row], column) if row in words else (row + column) % 2
            out.append(cell_ic(f"{core}.xcolumn{column}.xcell{row}", value))
        out.append(sense_ic(column, bit(dout, column), core))
    return out


def clock_pwl(windows):
    """Clock through the given (start, cycles) windows, held low outside them."""
    changes = [(0, 0)]
    for first, cycles in windows:
        for cycle in range(cycles):
            rise = first + cycle * TICK
            changes += [(rise, 1), (rise + TICK / 2, 0)]
    return pwl("clk", "clk_src", changes)


def timed_stimulus(title, starts, schedule, clock=None, initial=None, requests=None, resets=()):
    """Stimulus of accesses that start at the given times, each set up two ticks before its start.

    clock is None for a free-running clock from the first start, or (start, cycles) windows outside
    which the clock is held low; req is high in every window up to the fourth tick of its last access,
    unless requests gives its own (time, level) changes. resets adds (fall, rise) pulses of rst_n.
    """
    count = len(schedule)
    setup = [moment - 2 * TICK for moment in starts]
    setup[0] = 0.0
    if clock is None:
        source = (f"vclk_src clk_src 0 pulse(0 {{vdd}} {starts[0] * 1e9:g}n 50p 50p "
                  f"{TICK / 2 * 1e9 - 0.05:g}n {TICK * 1e9:g}n)")
        default = [(0, 1), (starts[-1] + 4 * TICK, 0)]
    else:
        source = clock_pwl(clock)
        default = [(0, 0)]
        for first, cycles in clock:
            inside = [moment for moment in starts if first <= moment < first + cycles * TICK]
            default += [(max(first - 2 * TICK, 0), 1), (inside[-1] + 4 * TICK, 0)]
    if requests is None:
        requests = default
    reset = [(0, 0), (RESET_RELEASE, 1)]
    for fall, rise in resets:
        reset += [(fall, 0), (rise, 1)]
    out = [f"* stimulus of the {title} bench, written by scripts/stimulus.py from its access schedule",
           "vbench vbench 0 {vdd}",
           source,
           pwl("rst_n", "rst_n_src", reset),
           pwl("req", "req_src", requests),
           pwl("we", "we_src", [(moment, int(access.write)) for moment, access in zip(setup, schedule)])]
    for position in range(4):
        out.append(pwl(f"a{position}", f"a{position}_src",
                       [(moment, bit(access.word, position)) for moment, access in zip(setup, schedule)]))
    for position in range(BITS):
        changes = []
        level = 0
        for moment, access in zip(setup, schedule):
            if access.write:
                level = bit(access.data, position)
            changes.append((moment, level))
        out.append(pwl(f"din{position}", f"din{position}_src", changes))

    out.append("* inputs through kit buffers, outputs into their next stage")
    for name in ["clk", "rst_n", "req", "we"] + [f"a{position}" for position in range(4)]:
        out.append(f"xdrive_{name} {name} {name}_src vbench 0 sg13g2_buf_4")
    for position in range(BITS):
        out.append(f"xdrive_din{position} din{position} din{position}_src vbench 0 sg13g2_buf_2")
        out.append(f"xload_dout{position} dout_load{position} dout{position} vbench 0 sg13g2_buf_1")
        out.append(f"cdout_wire{position} dout{position} 0 7f")
    out += initial if initial is not None else initial_state(schedule, critical=True)
    return "\n".join(out) + "\n"


def stimulus(bench):
    schedule = SCHEDULES[bench]
    starts = [FIRST_START + index * ACCESS for index in range(len(schedule))]
    return timed_stimulus(bench, starts, schedule)


def idle_stimulus(initial, clock_from=None):
    """Idle inputs with a reset at power-up and the clock held low, or running from clock_from on."""
    clock = "vclk_src clk_src 0 0"
    if clock_from is not None:
        clock = (f"vclk_src clk_src 0 pulse(0 {{vdd}} {clock_from * 1e9:.3f}n 50p 50p "
                 f"{TICK / 2 * 1e9 - 0.05:g}n {TICK * 1e9:g}n)")
    out = ["* idle stimulus, written by scripts/stimulus.py",
           "vbench vbench 0 {vdd}",
           clock,
           pwl("rst_n", "rst_n_src", [(0, 0), (RESET_RELEASE, 1)])]
    for name in ["clk", "rst_n", "req", "we"] + [f"a{position}" for position in range(4)]:
        if name not in ("clk", "rst_n"):
            out.append(f"v{name} {name}_src 0 0")
        out.append(f"xdrive_{name} {name} {name}_src vbench 0 sg13g2_buf_4")
    for position in range(BITS):
        out.append(f"vdin{position} din{position}_src 0 0")
        out.append(f"xdrive_din{position} din{position} din{position}_src vbench 0 sg13g2_buf_2")
        out.append(f"xload_dout{position} dout_load{position} dout{position} vbench 0 sg13g2_buf_1")
        out.append(f"cdout_wire{position} dout{position} 0 7f")
    return "\n".join(out + initial) + "\n"


def main():
    root = Path(__file__).resolve().parent.parent
    folder = root / "build" / "stimulus"
    folder.mkdir(parents=True, exist_ok=True)
    for bench in SCHEDULES:
        (folder / f"{bench}.sp").write_text(stimulus(bench))


if __name__ == "__main__":
    main()
