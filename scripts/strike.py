import concurrent.futures
import dataclasses
import math
import os
import re
import resource
import subprocess
from pathlib import Path

import refresh
import spiceraw

ROOT = Path(__file__).resolve().parent.parent
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RISE, FALL = 5e-12, 50e-12
SECONDARY = 0.15
CEILING_FC = 500.0

# sequencer tick, and the placing of strikes and judgements around a refresh
TICK = 5e-9
LEAD = 20e-9
BEFORE = 10e-9
RECOVERY_WINDOW = 10e-9
# a recovered node must stay in its band this long, to pass over ringing
RECOVERED_FOR = 2e-9
JUDGE_DELAY = 5e-9
DICE_JUDGE = 15e-9
DICE_EXTEND = 20e-9
EXTENSIONS = 2
BAND = (0.3, 0.7)
START_TOLERANCE = 0.01

# the timer is simulated over longer spans in turn until it has ticked twice

# coarse charge grid of the pair search and the width of a fine bracket
COARSE_FC = (2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 20.0, 24.0, 28.0, 32.0, 40.0, 48.0, 64.0, 96.0,
             128.0, 192.0, 256.0, 384.0, CEILING_FC)
FINE_FC = 0.1
NEAR_LOWEST = 1.3


class Variants(dict):
    """Cell entries, in which a resized DICE reference (dice12t_area, dice12t_ratio40) takes that of dice12t."""

    def __missing__(self, cell):
        if cell.startswith("dice12t_"):
            return self["dice12t"]
        raise KeyError(cell)


# stored level of each node and the drain types on it
CELLS = Variants({
    "cell13t": {
        "nodes": {"d": "np", "db": "np", "a1": "p", "a2": "n", "x": "n", "n9": "n"},
        "levels": {1: {"d": 1, "db": 0, "a1": 0, "a2": 0, "x": 0, "n9": 0},
                   0: {"d": 0, "db": 1, "a1": 1, "a2": 1, "x": 1, "n9": 0}},
        "judge": ("d", "db"),
        # db is driven by the Schmitt inverter and copied into a1 and a2 by the refresh, while d can still
        # be on its way back through a weak M10 or M11
        "state": ("db",),
    },
    "dice12t": {
        "nodes": {"x1": "np", "x2": "np", "x3": "np", "x4": "np"},
        "levels": {1: {"x1": 1, "x2": 0, "x3": 1, "x4": 0},
                   0: {"x1": 0, "x2": 1, "x3": 0, "x4": 1}},
        "judge": ("x1", "x2", "x3", "x4"),
        "state": ("x1", "x2", "x3", "x4"),
    },
})
SIGNALS = ("plt", "pln", "ph", "rs", "pre", "wl_en", "wen", "se", "tick")

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such vector|unable to open|^\s*\.?meas\w*.*failed|"
                    r"too (few|many) parameters for subcircuit|unknown subckt|could not find")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.I)


class StrikeError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Strike:
    node: str
    charge_fc: float
    rising: bool


@dataclasses.dataclass
class Outcome:
    state: str
    reason: str = ""
    recovery_ns: float = math.nan
    off_rail_v: float = math.nan
    settled: bool = True
    cpu_seconds: float = 0.0


@dataclasses.dataclass(frozen=True)
class Timing:
    """Seconds. Pulse edges are taken from the source edge that starts them: tick, rs or wl_en."""
    interval: float
    tick_width: float
    rfa_on: float
    refresh_off: float
    rfp_on: float
    rfp_off: float
    wl_on: float
    wl_off: float


@dataclasses.dataclass
class Schedule:
    """Times in seconds. windows maps each phase source to its (on, off) windows; din holds (time, level).

    An extension moves the judgement on by extension, to the next refresh where there is one (tick_width).
    """
    windows: dict
    din: list
    stop: float
    strike: float = math.nan
    refresh: float = math.nan
    judge: float = math.nan
    extension: float = DICE_EXTEND
    tick: float = math.nan
    tick_width: float = 0.0


def struck_nodes(cell, stored):
    # a high node needs an n drain to fall, a low node a p drain to rise
    nodes = []
    for node, drains in CELLS[cell]["nodes"].items():
        high = CELLS[cell]["levels"][stored][node] == 1
        if high and "n" in drains:
            nodes.append((node, False))
        elif not high and "p" in drains:
            nodes.append((node, True))
    return nodes


def ordered_pairs(cell, stored):
    nodes = struck_nodes(cell, stored)
    return [(first, second) for first in nodes for second in nodes if first[0] != second[0]]


def strike_source(name, instance, strike, time):
    # exp pulse charge is I0 x (tau2 - tau1)
    peak = strike.charge_fc * 1e-15 / (FALL - RISE)
    node = f"{instance}.{strike.node}"
    ends = f"0 {node}" if strike.rising else f"{node} 0"
    return f"{name} {ends} exp(0 {peak:.6e} {time:.6e} {RISE:g} {time:.6e} {FALL:g})"


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise StrikeError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def log_values(log):
    return {name.lower(): text for name, text in VALUE.findall(log)}


def measured(values, name):
    text = values.get(name)
    if text is None:
        raise StrikeError(f"no value of {name}")
    if not NUMBER.fullmatch(text):
        raise StrikeError(f"value of {name} is garbled: {text}")
    return float(text)


# schedules

def add_window(windows, signal, window):
    windows.setdefault(signal, []).append(window)


def access(windows, start, row, write):
    """One access as the sequencer makes it, ticks 0 to 6 from start."""
    add_window(windows, "plt" if row == "target" else "pln", (start, start + 6 * TICK))
    add_window(windows, "ph", (start, start + 6 * TICK))
    add_window(windows, "pre", (start + TICK, start + 5 * TICK))
    add_window(windows, "wl_en", (start + 2 * TICK, start + 4 * TICK))
    if write:
        add_window(windows, "wen", (start + 2 * TICK, start + 4 * TICK))
    else:
        add_window(windows, "rs", (start + TICK, start + 5 * TICK))
        add_window(windows, "se", (start + 3 * TICK, start + 5 * TICK))


def ticks(windows, times, width):
    for time in times:
        add_window(windows, "tick", (time, time + width))


# the level run writes both words, reads the struck one back and lets one refresh interval pass
WRITE_NEAR, WRITE_TARGET, READ_TARGET, FIRST_TICK = 2e-9, 42e-9, 82e-9, 130e-9
SETTLE = 200e-9


def level_schedule(cell, stored, interval, tick_width):
    windows = {}
    access(windows, WRITE_NEAR, "near", True)
    access(windows, WRITE_TARGET, "target", True)
    # din returns low after the writes, as the strike runs hold it
    din = [(0.0, 1 - stored), (WRITE_TARGET, stored), (READ_TARGET, 0)]
    if cell != "cell13t":
        return Schedule(windows, din, stop=SETTLE)
    access(windows, READ_TARGET, "target", False)
    ticks(windows, [FIRST_TICK], tick_width)
    return Schedule(windows, din, stop=FIRST_TICK + interval - LEAD)


def refresh_strike(timing, offset):
    """A strike at offset from the tick at LEAD, judged after the refresh that follows it.

    A strike inside the refresh window is followed by the next refresh, a whole interval later.
    """
    strike = LEAD + offset
    times = [LEAD]
    if offset >= timing.rfa_on:
        times.append(LEAD + timing.interval)
    windows = {}
    ticks(windows, times, timing.tick_width)
    return Schedule(windows, [(0.0, 0)], stop=times[-1] + timing.refresh_off + JUDGE_DELAY, strike=strike,
                    refresh=times[-1] + timing.rfa_on, judge=times[-1] + timing.refresh_off + JUDGE_DELAY,
                    extension=timing.interval, tick=times[-1], tick_width=timing.tick_width)


def access_strike(timing, row, moment):
    """A read of row starting at LEAD, a strike at moment, and the refresh of every word after the access."""
    windows = {}
    access(windows, LEAD, row, False)
    tick = LEAD + 7 * TICK
    ticks(windows, [tick], timing.tick_width)
    return Schedule(windows, [(0.0, 0)], stop=tick + timing.refresh_off + JUDGE_DELAY, strike=moment,
                    refresh=tick + timing.rfa_on, judge=tick + timing.refresh_off + JUDGE_DELAY,
                    extension=timing.interval, tick=tick, tick_width=timing.tick_width)


def dice_strike():
    return Schedule({}, [(0.0, 0)], stop=BEFORE + DICE_JUDGE, strike=BEFORE, refresh=BEFORE + DICE_JUDGE,
                    judge=BEFORE + DICE_JUDGE)


def extended(schedule, count):
    """The schedule judged count extensions later, with the refreshes that fall in them."""
    windows = {signal: list(found) for signal, found in schedule.windows.items()}
    if schedule.tick_width:
        ticks(windows, [schedule.tick + index * schedule.extension for index in range(1, count + 1)],
              schedule.tick_width)
    return dataclasses.replace(schedule, windows=windows, stop=schedule.stop + count * schedule.extension,
                               judge=schedule.judge + count * schedule.extension)


# Every phase pulse and the 15 ns after it get a time point each 0.5 ns, so that a long maximum step
# in a float can't carry the solver over a tick and the rfa pulse that it starts.
FORCED_STEP = 0.5e-9
FOLLOW = 15e-9


def pwl(windows, edge=50e-12):
    low, high = "0", "{vdd}"
    merged = []
    for on, off in sorted(windows):
        if merged and on <= merged[-1][1] + 2 * edge:
            merged[-1] = (merged[-1][0], max(off, merged[-1][1]))
        else:
            merged.append((on, off))
    points = [f"0 {low}"]
    for index, (on, off) in enumerate(merged):
        follow = off + edge + FOLLOW
        if index + 1 < len(merged):
            follow = min(follow, merged[index + 1][0])
        points += [f"{on:.6e} {low}", f"{on + edge:.6e} {high}"]
        points += [f"{time:.6e} {high}" for time in forced(on + edge, off)]
        points += [f"{off:.6e} {high}", f"{off + edge:.6e} {low}"]
        points += [f"{time:.6e} {low}" for time in forced(off + edge, follow)]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def forced(start, stop):
    """Time points every FORCED_STEP strictly inside (start, stop)."""
    count = int((stop - start) / FORCED_STEP - 1e-9)
    return [start + FORCED_STEP * step for step in range(1, count + 1) if start + FORCED_STEP * step < stop]


def pwl_levels(changes, edge=50e-12):
    level = lambda value: "{vdd}" if value else "0"
    points = [f"0 {level(changes[0][1])}"]
    previous = changes[0][1]
    for time, value in changes[1:]:
        if value != previous:
            points += [f"{time:.6e} {level(previous)}", f"{time + edge:.6e} {level(value)}"]
            previous = value
    return "pwl(" + " ".join(points) + ")"


# the slice

def initial_levels(cell, stored, vdd):
    # a1 and a2 start on the wrong rail, so the write that follows sets their real levels
    levels = dict(CELLS[cell]["levels"][stored])
    if cell == "cell13t":
        levels["a1"], levels["a2"] = 1, 0
        values = {node: vdd * level for node, level in levels.items()}
        values["x"] = vdd - 0.4 if stored == 0 else 0.0
        return values
    return {node: vdd * level for node, level in levels.items()}


def guessed_levels(cell, stored, vdd):
    """Starting guess of the level run, before the writes set every node."""
    levels = {f"xcell.{node}": value for node, value in initial_levels(cell, stored, vdd).items()}
    near = initial_levels("cell13t", 1 - stored, vdd)
    near.update({"a1": vdd if stored == 1 else 0.45, "a2": vdd - 0.35 if stored == 1 else 0.0})
    levels.update({f"xnear.{node}": value for node, value in near.items()})
    return levels


def driven_nodes():
    return {"0", "vdd"} | {f"{signal}_src" for signal in SIGNALS + ("din",)}


def subckt_lines(netlist, name):
    """The lines of one subcircuit of a netlist, header and .ends included, continuations joined."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found = False, []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1:
            inside = fields[1] == name
        if inside:
            found.append(line)
            if fields and fields[0].lower().startswith(".ends"):
                return found
    raise StrikeError(f"no subcircuit {name} in {netlist}")


def parameters_of(fields):
    return dict(field.lower().split("=", 1) for field in fields if "=" in field)


def gate_area_um2(netlist, name):
    """Summed W x L of the MOS devices of one subcircuit."""
    area = 0.0
    for line in subckt_lines(netlist, name)[1:-1]:
        fields = line.split()
        if not any(field.lower() in MOS_MODELS for field in fields):
            continue
        parameters = parameters_of(fields)
        if "w" not in parameters or "l" not in parameters:
            raise StrikeError(f"MOS device without w or l: {line}")
        count = spice_number(parameters.get("m", "1"))
        area += spice_number(parameters["w"]) * spice_number(parameters["l"]) * count * 1e12
    if area <= 0:
        raise StrikeError(f"no MOS device in {name}")
    return area


def equal_area_dice(netlist):
    """dice12t as dice12t_area, every width scaled so that its gate area is that of cell13t."""
    scale = gate_area_um2(netlist, "cell13t") / gate_area_um2(netlist, "dice12t")
    lines = [f"* dice12t widened {scale:.3f} times to the gate area of cell13t"]
    for line in subckt_lines(netlist, "dice12t"):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = "dice12t_area"
        elif any(field.lower() in MOS_MODELS for field in fields):
            fields = [f"w={spice_number(field[2:]) * scale:.4e}" if field.lower().startswith("w=") else field
                      for field in fields]
        lines.append(" ".join(fields))
    return lines


def ratio_name(ratio):
    return f"dice12t_ratio{round(ratio * 100)}"


def ratio_of(cell):
    return int(cell.removeprefix("dice12t_ratio")) / 100


def ratio_dice(netlist, ratio):
    """dice12t at a PMOS to NMOS width ratio, with its total width kept and every NMOS as wide as the others.

    Lengths are kept. The subcircuit is named by ratio_name.
    """
    lines = subckt_lines(netlist, "dice12t")
    devices = [line.split() for line in lines[1:-1] if any(field.lower() in MOS_MODELS for field in line.split())]
    total, count = 0.0, {"sg13_lv_nmos": 0, "sg13_lv_pmos": 0}
    for fields in devices:
        parameters = parameters_of(fields)
        if "w" not in parameters:
            raise StrikeError(f"MOS device without w: {' '.join(fields)}")
        number = spice_number(parameters.get("m", "1"))
        total += spice_number(parameters["w"]) * number
        count[next(field.lower() for field in fields if field.lower() in MOS_MODELS)] += number
    nmos = total / (count["sg13_lv_nmos"] + ratio * count["sg13_lv_pmos"])
    widths = {"sg13_lv_nmos": nmos, "sg13_lv_pmos": ratio * nmos}
    found = [f"* dice12t at {ratio:g} PMOS to NMOS width, total {total * 1e6:.3f} um"]
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = ratio_name(ratio)
        else:
            model = next((field.lower() for field in fields if field.lower() in MOS_MODELS), None)
            if model:
                fields = [f"w={widths[model]:.4e}" if field.lower().startswith("w=") else field for field in fields]
        found.append(" ".join(fields))
    return found


def mim_on_d(netlist):
    """(w, l, other node) of the cap_cmim on d of cell13t in a netlist, None without one."""
    found = []
    for line in subckt_lines(netlist, "cell13t")[1:-1]:
        fields = line.split()
        if "cap_cmim" in (field.lower() for field in fields) and "d" in fields[1:3]:
            parameters = parameters_of(fields)
            if "w" not in parameters or "l" not in parameters:
                raise StrikeError(f"cap_cmim on d without w or l: {line}")
            other = fields[2] if fields[1] == "d" else fields[1]
            if other not in ("vss", "vdd"):
                raise StrikeError(f"cap_cmim from d to {other}")
            found.append((spice_number(parameters["w"]), spice_number(parameters["l"]), other))
    if len(found) > 1:
        raise StrikeError("more than one cap_cmim on d")
    return found[0] if found else None


def slice_deck(cell, stored, schedule, environment, strikes=(), levels=None, mim=None, control=()):
    vdd = environment["vdd"]
    lines = [f"* strike slice, {cell} holding {stored}",
             f".include {environment['header']}", f".include {environment['netlist']}", f".include {STDCELLS}",
             f".include {ROOT}/spice/wire_loads.sp", f".include {ROOT}/spice/phase_buffers.sp",
             "* the slice at ff stopped with a too small step at the refresh that ends an interval without",
             "* the shunt, 0.13 pA at 1.32 V",
             ".option rshunt=1e13",
             environment.get("options", ""),
             "vdd vdd 0 {vdd}",

             "* phases through kit buffers"]
    for signal in SIGNALS:
        lines.append(f"v{signal} {signal}_src 0 {pwl(schedule.windows.get(signal, []))}")
    lines.append(f"vdin din_src 0 {pwl_levels(schedule.din)}")
    for signal in SIGNALS + ("din",):
        lines.append(f"xbuf_{signal} {signal} {signal}_src vdd 0 sg13g2_buf_4")

    lines += ["* periphery",
              "* the macro's wordline phases, held in their write form so that wl_en spans its window",
              "xwordline vdd wl_en wl_arm wl_line vdd 0 wordline_phases",
              "xwire_wl_arm wl_arm 0 decoder_wire", "xwire_wl_line wl_line 0 decoder_wire",
              "xpulse rs rfp vdd 0 pulse_generator",
              "xrefresh tick rfa vdd 0 refresh_pulse_generator",
              "xrow_target plt ph wl_arm wl_line rfp rfa wl_t wlb_t rf_t rfb_t vdd 0 row_driver",
              "xrow_near pln ph wl_arm wl_line rfp rfa wl_n wlb_n rf_n rfb_n vdd 0 row_driver",
              "xprecharge pre bl blb vdd precharge",
              "xwrite din wen bl blb wcb vdd 0 write_driver",
              "xsense se bl blb dout vdd 0 sense_amplifier",
              "xwire_bit bl blb 0 bitline_wire", "xwire_wcb wcb 0 wcb_wire",
              "xwire_rfp rfp 0 decoder_wire", "xwire_rfa rfa 0 decoder_wire",
              "xwire_t wl_t wlb_t rf_t rfb_t 0 wordline_wire", "xwire_n wl_n wlb_n rf_n rfb_n 0 wordline_wire",
              "* lines across the cells that the slice leaves out",
              "xwire_cells bl blb wcb 0 bitline_cells cells=14",
              "xwire_t_cells wl_t wlb_t rf_t rfb_t 0 wordline_cells cells=15",
              "xwire_n_cells wl_n wlb_n rf_n rfb_n 0 wordline_cells cells=15",

              "* cells",
              "xnear bl blb wl_n wlb_n rf_n rfb_n wcb vdd 0 cell13t"]
    if cell == "cell13t":
        lines.append("xcell bl blb wl_t wlb_t rf_t rfb_t wcb vdd 0 cell13t")
    else:
        if cell == "dice12t_area":
            lines += equal_area_dice(environment["netlist"])
        elif cell.startswith("dice12t_ratio"):
            lines += ratio_dice(environment["netlist"], ratio_of(cell))
        lines.append(f"xcell bl blb wl_t vdd 0 {cell}")
    # the drawn 13T cell carries its own wiring in its extraction
    if cell != "cell13t":
        for node in CELLS[cell]["nodes"]:
            lines.append(f"xwire_{node} xcell.{node} 0 cell_node_wire")
    if mim:
        width, length, other = mim
        for node in CELLS[cell]["nodes"]:
            lines.append(f"xmim_{node} xcell.{node} {'0' if other == 'vss' else 'vdd'} cap_cmim "
                         f"w={width:.4e} l={length:.4e} m=1")

    start = levels if levels is not None else guessed_levels(cell, stored, vdd)
    skip = driven_nodes()
    entries = [f"v({node})={value:.6g}" for node, value in sorted(start.items()) if node not in skip]
    for first in range(0, len(entries), 8):
        lines.append(".ic " + " ".join(entries[first:first + 8]))

    if strikes:
        lines.append("* strikes")
        for index, strike in enumerate(strikes):
            lines.append(strike_source(f"istrike{index}", "xcell", strike, schedule.strike))
        # ngspice sets no breakpoints for exp sources, so a long step can jump over the strike; a zero pwl
        # source on the same node forces time points through the pulse
        corners = " ".join(f"{schedule.strike + delay:.6e} 0" for delay in (0, 2e-12, 5e-12, 15e-12, 30e-12,
                                                                             60e-12, 120e-12, 250e-12, 500e-12,
                                                                             1e-9))
        lines.append(f"ibreak 0 xcell.{strikes[0].node} pwl(0 0 {corners})")

    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def run_deck(folder, text, name="strike"):
    """Runs one deck in its folder; returns the log and the CPU seconds of the ngspice child."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        log += f"\nerror: ngspice exit code {done.returncode}\n"
    return log, cpu


def max_step(stop):
    # the strike, the ticks and the refresh pulses have their own time points, so the limit serves only
    # the float between them
    return max(200e-12, stop / 250)


# the refresh timer alone

def measure_timer(folder, environment):
    """(interval, tick width, CPU seconds) of the refresh timer simulated alone from a supply ramp."""
    env = refresh.Environment(header=environment["header"], netlist=environment["netlist"],
                              vdd=environment["vdd"], folder=Path(folder))
    start = refresh.cpu_minutes()
    try:
        found = refresh.timer(env)
    except refresh.SimulationError as error:
        raise StrikeError(f"refresh timer: {error}") from None
    return found["interval"], found["width"], (refresh.cpu_minutes() - start) * 60


# the level run

def level_control(cell, schedule, vdd):
    half = vdd / 2
    output = schedule.stop / 8
    lines = [f"tran {output:.6e} {schedule.stop:.6e} 0 {max_step(schedule.stop):.3e}"]
    if cell == "cell13t":
        rs_edge, wl_edge = READ_TARGET + TICK, READ_TARGET + 2 * TICK
        lines += [f"meas tran rfp_rise when v(rfp)={half:.4f} rise=1 td={rs_edge:.6e}",
                  f"meas tran rfp_fall when v(rfp)={half:.4f} fall=1 td={rs_edge:.6e}",
                  f"meas tran wl_rise when v(wl_t)={half:.4f} rise=1 td={wl_edge:.6e}",
                  f"meas tran wl_fall when v(wl_t)={half:.4f} fall=1 td={wl_edge:.6e}",
                  f"meas tran rfa_rise when v(rfa)={half:.4f} rise=1 td={FIRST_TICK:.6e}",
                  f"meas tran rfa_fall when v(rfa)={half:.4f} fall=1 td={FIRST_TICK:.6e}",
                  f"meas tran rf_fall when v(rf_t)={half:.4f} fall=1 td={FIRST_TICK:.6e}",
                  f"meas tran rfb_rise when v(rfb_t)={half:.4f} rise=1 td={FIRST_TICK:.6e}"]
    lines += ["linearize", "set filetype=ascii", "write levels.raw", "echo level run complete"]
    return lines


def read_levels(path, stop):
    """Node voltages at the last point of a linearised raw file."""
    try:
        plot = spiceraw.read_raw(path)
    except spiceraw.RawError as error:
        raise StrikeError(str(error)) from None
    if "time" not in plot or abs(plot["time"][-1] - stop) > 1e-3 * stop:
        raise StrikeError(f"{path}: does not end at {stop:g} s")
    levels = {}
    for name, values in plot.items():
        match = re.fullmatch(r"v\((.+)\)", name) or re.fullmatch(r"([^()]+)", name)
        if name == "time" or not match or "#" in name or "branch" in name:
            continue
        levels[match.group(1)] = float(values[-1])
    if not levels:
        raise StrikeError(f"{path}: no node voltages")
    return levels


def parse_timing(log, interval, tick_width):
    values = log_values(log)
    rs_edge, wl_edge = READ_TARGET + TICK, READ_TARGET + 2 * TICK
    get = lambda name: measured(values, name)
    return Timing(interval=interval, tick_width=tick_width,
                  rfa_on=get("rfa_rise") - FIRST_TICK,
                  refresh_off=max(get("rfa_fall"), get("rf_fall"), get("rfb_rise")) - FIRST_TICK,
                  rfp_on=get("rfp_rise") - rs_edge, rfp_off=get("rfp_fall") - rs_edge,
                  wl_on=get("wl_rise") - wl_edge, wl_off=get("wl_fall") - wl_edge)


def settle_levels(folder, cell, stored, environment, interval=0.0, tick_width=0.0, mim=None):
    """Levels at the end of one refresh interval after a write and a read; the timing of the pulses (13T)."""
    schedule = level_schedule(cell, stored, interval, tick_width)
    text = slice_deck(cell, stored, schedule, environment, mim=mim,
                      control=level_control(cell, schedule, environment["vdd"]))
    (Path(folder) / "levels.raw").unlink(missing_ok=True)
    log, cpu = run_deck(folder, text, "levels")
    failures = [line for line in log.splitlines() if ERRORS.search(line)]
    if failures or "level run complete" not in log:
        raise StrikeError(f"level run {cell} {stored}: {failures[0].strip() if failures else 'did not finish'}")
    levels = read_levels(Path(folder) / "levels.raw", schedule.stop)
    (Path(folder) / "levels.raw").unlink()
    timing = parse_timing(log, interval, tick_width) if cell == "cell13t" else None
    return levels, timing, cpu


# strike runs

def checked_nodes(cell):
    nodes = [f"xcell.{node}" for node in CELLS[cell]["nodes"]]
    return nodes + [f"xnear.{node}" for node in CELLS["cell13t"]["nodes"]] + ["bl", "blb"]


def label(node):
    return node.replace(".", "_")


def strike_control(cell, schedule, levels):
    judged = [f"v(xcell.{node})" for node in CELLS[cell]["judge"]]
    checks = [node for node in checked_nodes(cell) if node in levels]
    saved = judged + [f"v({node})" for node in checks if f"v({node})" not in judged]
    # stop a little past the judgement so that the last point is not short of it by rounding
    stop = schedule.stop + 1e-10
    lines = ["save " + " ".join(saved), f"tran 2p {stop:.6e} 0 {max_step(stop):.3e}"]
    lines += [f"meas tran start_{label(node)} find v({node}) at=0" for node in checks]
    for node in CELLS[cell]["judge"]:
        lines.append(f"meas tran judge_{node} find v(xcell.{node}) at={schedule.judge:.6e}")
    lines.append("wrdata judged.txt " + " ".join(judged))
    lines.append("echo strike run complete")
    return lines


def start_mismatch(log, cell, levels):
    """The first checked node whose level at t = 0 is not the level set by .ic."""
    values = log_values(log)
    for node in checked_nodes(cell):
        if node not in levels:
            continue
        try:
            found = measured(values, f"start_{label(node)}")
        except StrikeError as error:
            return str(error)
        if abs(found - levels[node]) > START_TOLERANCE:
            return f"{node} starts at {found:.4f} V against {levels[node]:.4f} V"
    return ""


def classify(log, cell, stored, vdd):
    """upset, held or failed from an ngspice log; failed where any judged value is missing or garbled.

    settled is false while a judged node is inside the band between the rails, or the nodes disagree.
    """
    if ERRORS.search(log):
        return Outcome("failed", "ngspice reported an error")
    if "strike run complete" not in log:
        return Outcome("failed", "the run did not finish")
    values = log_values(log)
    levels = {}
    for node in CELLS[cell]["judge"]:
        text = values.get(f"judge_{node}")
        if text is None:
            return Outcome("failed", f"no final value of {node}")
        if not NUMBER.fullmatch(text):
            return Outcome("failed", f"final value of {node} is garbled: {text}")
        levels[node] = float(text)
        if not -0.5 * vdd < levels[node] < 1.5 * vdd:
            return Outcome("failed", f"final value of {node} is {levels[node]}")
    seen = ", ".join(f"{node} {level:.3f} V" for node, level in levels.items())
    inside = any(BAND[0] * vdd < level < BAND[1] * vdd for level in levels.values())
    flipped = {node: (level > vdd / 2) != bool(CELLS[cell]["levels"][stored][node]) for node, level in levels.items()}
    state = [flipped[node] for node in CELLS[cell]["state"]]
    if any(BAND[0] * vdd < levels[node] < BAND[1] * vdd for node in CELLS[cell]["state"]) or len(set(state)) > 1:
        return Outcome("failed", f"no final state: {seen}", settled=False)
    settled = not inside and len(set(flipped.values())) == 1
    return Outcome("upset" if state[0] else "held", seen, settled=settled)


def simulate(folder, cell, stored, strikes, schedule, levels, environment, mim=None):
    """One strike run from levels, extended while d and db (or the DICE nodes) have not left the band.

    A 13T cell left between the rails with a1 and a2 copied from a half-way db is decided by the next
    refresh, so its extensions are whole refresh intervals.
    """
    vdd = environment["vdd"]
    cpu = 0.0
    for count in range(EXTENSIONS + 1):
        attempt = extended(schedule, count)
        text = slice_deck(cell, stored, attempt, environment, strikes, levels, mim,
                          strike_control(cell, attempt, levels))
        (Path(folder) / "judged.txt").unlink(missing_ok=True)
        log, seconds = run_deck(folder, text)
        cpu += seconds
        outcome = classify(log, cell, stored, vdd)
        outcome.cpu_seconds = cpu
        if outcome.state == "failed" and outcome.settled:
            return outcome
        mismatch = start_mismatch(log, cell, levels)
        if mismatch:
            return Outcome("failed", f"start levels: {mismatch}", cpu_seconds=cpu)
        if outcome.settled:
            break
    else:
        return Outcome("failed", f"still between the rails after {EXTENSIONS} extensions: {outcome.reason}",
                       cpu_seconds=cpu)
    if count:
        outcome.reason += f", judged after {count} extension{'s' if count > 1 else ''}"
    if outcome.state == "held":
        try:
            rows = read_waveforms(Path(folder) / "judged.txt", len(CELLS[cell]["judge"]))
        except (StrikeError, OSError, ValueError) as error:
            return Outcome("failed", f"waveforms: {error}", cpu_seconds=cpu)
        outcome.recovery_ns = recovery_ns(rows, cell, stored, vdd, attempt.strike)
        outcome.off_rail_v = off_rail_v(rows, cell, stored, vdd, attempt.refresh)
    return outcome


def read_waveforms(path, count):
    """Columns of an ngspice wrdata file: time and value of each vector in turn."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            raise StrikeError(f"{path}: a row with {len(fields)} columns")
        rows.append([float(field) for field in fields])
    if not rows:
        raise StrikeError(f"{path}: no data")
    return rows


def recovery_ns(rows, cell, stored, vdd, strike_time, settle=RECOVERED_FOR):
    """Time from the strike until every judged node is back within 10 % of its rail, or beyond it, and
    stays there for settle.

    A node that drifts out of its band again long after it settled (a node left floating by the strike,
    until the next refresh) does not extend the recovery; off_rail_v reports that level.
    """
    limits = band_limits(cell, stored, vdd)

    def outside(level, index):
        limit, high = limits[index]
        return level < limit if high else level > limit

    window = [row for row in rows if row[0] >= strike_time]
    if not window:
        raise StrikeError("no samples after the strike")
    entered = strike_time
    previous = None
    for row in window:
        time = row[0]
        out = [outside(row[2 * index + 1], index) for index in range(len(limits))]
        if any(out):
            if entered is not None and previous is not None:
                # the moment the first node left its band again
                left = time
                for index in range(len(limits)):
                    if out[index]:
                        limit = limits[index][0]
                        level = previous[2 * index + 1]
                        share = (limit - level) / (row[2 * index + 1] - level)
                        left = min(left, previous[0] + share * (time - previous[0]))
                if left - entered >= settle:
                    break
            entered = None
        elif entered is None:
            # the moment the last node crossed back into its band
            entered = previous[0]
            for index in range(len(limits)):
                if outside(previous[2 * index + 1], index):
                    limit = limits[index][0]
                    level = row[2 * index + 1]
                    share = (limit - previous[2 * index + 1]) / (level - previous[2 * index + 1])
                    entered = max(entered, previous[0] + share * (time - previous[0]))
        if entered is not None and time - entered >= settle:
            break
        previous = row
    if entered is None:
        entered = window[-1][0]
    return (entered - strike_time) * 1e9


def band_limits(cell, stored, vdd):
    """(limit, high) of each judged node: 0.9 vdd for a node held high, 0.1 vdd for one held low."""
    limits = []
    for node in CELLS[cell]["judge"]:
        high = CELLS[cell]["levels"][stored][node] == 1
        limits.append((0.9 * vdd, high) if high else (0.1 * vdd, high))
    return limits


def off_rail_v(rows, cell, stored, vdd, moment):
    """Largest distance of a judged node from its own rail at a moment, 0 for a node beyond its rail, nan
    outside the samples."""
    earlier = [row for row in rows if row[0] <= moment]
    later = [row for row in rows if row[0] >= moment]
    if not earlier or not later:
        return math.nan
    low, high = earlier[-1], later[0]
    share = 0.0 if high[0] == low[0] else (moment - low[0]) / (high[0] - low[0])
    distance = 0.0
    for index, (_, rail_high) in enumerate(band_limits(cell, stored, vdd)):
        level = low[2 * index + 1] + share * (high[2 * index + 1] - low[2 * index + 1])
        distance = max(distance, vdd - level if rail_high else level)
    return distance


# charge searches

@dataclasses.dataclass(frozen=True)
class PairRun:
    """The state after a primary strike of a given charge and its secondary; picklable for the workers."""
    name: str
    folder: Path
    cell: str
    stored: int
    primary: tuple
    secondary: tuple
    schedule: Schedule
    levels: dict
    environment: dict
    mim: tuple = None
    ratio: float = SECONDARY

    def __call__(self, charge):
        strikes = [Strike(self.primary[0], charge, self.primary[1]),
                   Strike(self.secondary[0], charge * self.ratio, self.secondary[1])]
        outcome = simulate(self.folder, self.cell, self.stored, strikes, self.schedule, self.levels,
                           self.environment, self.mim)
        if outcome.state == "failed":
            raise StrikeError(f"{self.name} at {charge:g} fC: {outcome.reason}")
        return outcome.state


def bisect(run, high=CEILING_FC, iterations=9):
    """Lowest upsetting primary charge within high / 2**iterations; a charge that never upsets scores high."""
    state = run(high)
    if state not in ("upset", "held"):
        raise StrikeError(f"the run at {high:g} fC failed")
    if state == "held":
        return high
    low = 0.0
    for _ in range(iterations):
        middle = (low + high) / 2
        state = run(middle)
        if state == "upset":
            high = middle
        elif state == "held":
            low = middle
        else:
            raise StrikeError(f"the run at {middle:g} fC failed")
    return high


def judged_state(run, charge):
    state = run(charge)
    if state not in ("upset", "held"):
        raise StrikeError(f"the run at {charge:g} fC failed")
    return state


def coarse_bracket(run, grid=COARSE_FC):
    """(held, upset) neighbours on the grid; (ceiling, ceiling) when the top of the grid holds."""
    if judged_state(run, grid[-1]) == "held":
        return grid[-1], grid[-1]
    low, high = -1, len(grid) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if judged_state(run, grid[middle]) == "upset":
            high = middle
        else:
            low = middle
    return (grid[low] if low >= 0 else 0.0), grid[high]


def refine(run, bracket, resolution=FINE_FC):
    """Bisection of a coarse bracket on multiples of the resolution, down to one step."""
    if bracket[0] >= bracket[1]:
        return bracket
    low, high = (round(charge / resolution) for charge in bracket)
    while high - low > 1:
        middle = (low + high) // 2
        if judged_state(run, round(middle * resolution, 6)) == "upset":
            high = middle
        else:
            low = middle
    return round(low * resolution, 6), round(high * resolution, 6)


def near_lowest(brackets, factor=NEAR_LOWEST):
    """Names whose bracket reaches below factor times the lowest upsetting charge of any bracket."""
    if not brackets:
        raise StrikeError("no pair to choose from")
    lowest_high = min(high for _, high in brackets.values())
    return sorted(name for name, (low, high) in brackets.items() if low < factor * lowest_high)


def with_cpu(function, *arguments):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = function(*arguments)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def coarse_job(run):
    return with_cpu(coarse_bracket, run)


def refine_job(run, bracket):
    return with_cpu(refine, run, bracket)


def search(groups, map_function=map):
    """Brackets in fC of every run of every group ({group: {name: run}}) and the CPU seconds spent.

    Every run gets a coarse bracket, and those near the lowest of their group are bisected further.
    """
    names = [(group, name) for group in sorted(groups) for name in sorted(groups[group])]
    cpu = 0.0
    brackets = {group: {} for group in groups}
    for (group, name), (bracket, seconds) in zip(names, map_function(coarse_job, [groups[group][name]
                                                                                 for group, name in names])):
        brackets[group][name] = bracket
        cpu += seconds
    chosen = [(group, name) for group in sorted(groups) for name in near_lowest(brackets[group])]
    fine = map_function(refine_job, [groups[group][name] for group, name in chosen],
                        [brackets[group][name] for group, name in chosen])
    for (group, name), (bracket, seconds) in zip(chosen, fine):
        brackets[group][name] = bracket
        cpu += seconds
    return brackets, cpu


def lowest(charges):
    """The most sensitive entry of {name: charge}, ties to the first name in order."""
    if not charges:
        raise StrikeError("no pair to choose from")
    return min(sorted(charges.items()), key=lambda item: item[1])


def worst_recovery(recoveries):
    if not recoveries:
        raise StrikeError("no recovery time")
    if any(math.isnan(value) for value in recoveries.values()):
        raise StrikeError("a recovery time is missing")
    return max(sorted(recoveries.items()), key=lambda item: item[1])


# levels of a corner

@dataclasses.dataclass
class Prepared:
    timing: dict
    levels: dict
    cpu_seconds: float


def settle_job(job):
    folder, cell, stored, environment, interval, tick_width, mim = job
    return settle_levels(folder, cell, stored, environment, interval, tick_width, mim)


def prepare(environment, count, dice=False, mim=None):
    """Timer interval and end-of-interval levels; levels are keyed by (cell, stored, with MIM)."""
    folder = environment["folder"]
    interval, tick_width, cpu = measure_timer(folder / "timer", environment)
    keys = [("cell13t", stored, False) for stored in (0, 1)]
    if dice:
        keys += [("dice12t", stored, False) for stored in (0, 1)]
        if mim:
            keys += [("dice12t", stored, True) for stored in (0, 1)]
    jobs = [(folder / f"levels_{cell}_{stored}{'_mim' if with_mim else ''}", cell, stored, environment, interval,
             tick_width, mim if with_mim else None) for cell, stored, with_mim in keys]
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(count, len(jobs))) as pool:
        results = list(pool.map(settle_job, jobs))
    levels, timing = {}, {}
    for key, (found, pulses, seconds) in zip(keys, results):
        levels[key] = found
        cpu += seconds
        if pulses:
            timing[key[1]] = pulses
    return Prepared(timing, levels, cpu)


# environment

def environment_from_signoff():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        raise StrikeError(f"signoff did not set {error}") from None
    return {"header": header.resolve(), "netlist": netlist.resolve(), "vdd": vdd, "folder": folder.resolve(),
            "corner": os.environ.get("SIGNOFF_CORNER", "")}


def workers(default=2):
    text = os.environ.get("STRIKE_WORKERS", str(default))
    if not text.isdigit() or int(text) < 1:
        raise StrikeError(f"STRIKE_WORKERS is {text!r}")
    return int(text)


def in_parallel(function, jobs, count):
    with concurrent.futures.ProcessPoolExecutor(max_workers=count) as pool:
        return list(pool.map(function, jobs))
