"""Bench stimulus of the macro decks, written from the access schedules of measure_macro."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_macro import ACCESS, BITS, FIRST_START, SCHEDULES, TICK, bit  # noqa: E402

EDGE = 50e-12
RESET_RELEASE = 5e-9

# stored value with the larger cell leakage at ff 85 C, from the standby bench's lone cells
LEAKIER_VALUE = 1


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


def initial_state(critical):
    """Every cell, and every sense amplifier's output latch, starts from .ic.

    The operating point at -40 C fails with floating a1 and a2, so each holding cell is given its
    levels; unwritten cells start as a checkerboard, and every dout starts low.
    """
    out = []
    for column in range(BITS):
        rows = (14, 15) if critical and column < BITS - 1 else range(16)
        for row in rows:
            out.append(cell_ic(f"xmacro.xcolumn{column}.xcell{row}", (row + column) % 2))
        out.append(f".ic v(xmacro.xcolumn{column}.xsense.q)=0 v(xmacro.xcolumn{column}.xsense.q_n)={{vdd}}")
    return out


def stimulus(bench):
    schedule = SCHEDULES[bench]
    count = len(schedule)
    setup = [FIRST_START + index * ACCESS - 2 * TICK for index in range(count)]
    setup[0] = 0.0
    stop_request = FIRST_START + (count - 1) * ACCESS + 4 * TICK

    out = [f"* stimulus of the {bench} bench, written by scripts/stimulus.py from its access schedule",
           "vbench vbench 0 {vdd}",
           f"vclk_src clk_src 0 pulse(0 {{vdd}} {FIRST_START * 1e9:g}n 50p 50p {TICK / 2 * 1e9 - 0.05:g}n "
           f"{TICK * 1e9:g}n)",
           pwl("rst_n", "rst_n_src", [(0, 0), (RESET_RELEASE, 1)]),
           pwl("req", "req_src", [(0, 1), (stop_request, 0)]),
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
    out += initial_state(critical=True)
    return "\n".join(out) + "\n"


def standby(value):
    """Idle inputs, a reset at power-up and every cell of the array at one stored value."""
    out = ["* stimulus of the standby bench, written by scripts/stimulus.py",
           "vbench vbench 0 {vdd}",
           "vclk_src clk_src 0 0",
           pwl("rst_n", "rst_n_src", [(0, 0), (RESET_RELEASE, 1)]),
           "vreq req_src 0 0",
           "vwe we_src 0 0"]
    for name in ["clk", "rst_n", "req", "we"] + [f"a{position}" for position in range(4)]:
        if name.startswith("a"):
            out.append(f"v{name} {name}_src 0 0")
        out.append(f"xdrive_{name} {name} {name}_src vbench 0 sg13g2_buf_4")
    for position in range(BITS):
        out.append(f"vdin{position} din{position}_src 0 0")
        out.append(f"xdrive_din{position} din{position} din{position}_src vbench 0 sg13g2_buf_2")
        out.append(f"xload_dout{position} dout_load{position} dout{position} vbench 0 sg13g2_buf_1")
        out.append(f"cdout_wire{position} dout{position} 0 7f")
    for column in range(BITS):
        for row in range(16):
            out.append(cell_ic(f"xmacro.xcolumn{column}.xcell{row}", value))
        out.append(f".ic v(xmacro.xcolumn{column}.xsense.q)=0 v(xmacro.xcolumn{column}.xsense.q_n)={{vdd}}")
    return "\n".join(out) + "\n"


def main():
    root = Path(__file__).resolve().parent.parent
    folder = root / "build" / "stimulus"
    folder.mkdir(parents=True, exist_ok=True)
    for bench in SCHEDULES:
        (folder / f"{bench}.sp").write_text(stimulus(bench))
    (folder / "standby.sp").write_text(standby(LEAKIER_VALUE))


if __name__ == "__main__":
    main()
