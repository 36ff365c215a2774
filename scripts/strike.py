import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RISE, FALL = 5e-12, 50e-12
SECONDARY = 0.15
CEILING_FC = 500.0

# stored level of each node and the drain types on it
CELLS = {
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
}

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such vector|unable to open|^\s*\.?meas\w*.*failed|"
                    r"too (few|many) parameters for subcircuit|unknown subckt|could not find")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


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


@dataclasses.dataclass
class Schedule:
    """Times in seconds. Each list holds (on, off) windows; a select window raises pl and ph of a row."""
    strike: float
    refresh: float
    judge: float
    stop: float
    target_select: list
    neighbour_select: list
    rs: list
    precharge_off: list
    wordline: list
    write: list


# the stored value is written first, so a1 and a2 start at the levels a write leaves
WRITE = {"target_select": [(1e-9, 24e-9)], "precharge_off": [(2e-9, 22e-9)], "wordline": [(7e-9, 17e-9)],
         "write": [(7e-9, 17e-9)]}


def refresh_windows(refresh):
    return {"target_select": [(refresh - 1e-9, refresh + 5.2e-9)], "rs": [(refresh, refresh + 3e-9)],
            "precharge_off": [(refresh, refresh + 3e-9)]}


def hold_schedule(refresh_delay=10e-9, strike=30e-9):
    refresh = strike + refresh_delay
    windows = refresh_windows(refresh)
    return Schedule(strike=strike, refresh=refresh, judge=refresh + 5e-9, stop=refresh + 5.5e-9,
                    target_select=WRITE["target_select"] + windows["target_select"], neighbour_select=[],
                    rs=windows["rs"], precharge_off=WRITE["precharge_off"] + windows["precharge_off"],
                    wordline=WRITE["wordline"], write=WRITE["write"])


def neighbour_read_schedule(offset, start=30e-9, tick=5e-9):
    """The neighbouring word is read from start, and the struck word is refreshed by the next access."""
    rs_rise = start + tick
    refresh = start + 9 * tick
    windows = refresh_windows(refresh)
    return Schedule(strike=rs_rise + offset, refresh=refresh, judge=refresh + 5e-9, stop=refresh + 5.5e-9,
                    target_select=WRITE["target_select"] + windows["target_select"],
                    neighbour_select=[(start, start + 6 * tick)],
                    rs=[(rs_rise, start + 5 * tick)] + windows["rs"],
                    precharge_off=WRITE["precharge_off"] + [(rs_rise, start + 5 * tick)] + windows["precharge_off"],
                    wordline=WRITE["wordline"] + [(start + 2 * tick, start + 4 * tick)], write=WRITE["write"])


def pwl(windows, edge=50e-12):
    low, high = "0", "{vdd}"
    merged = []
    for on, off in sorted(windows):
        if merged and on <= merged[-1][1] + 2 * edge:
            merged[-1] = (merged[-1][0], max(off, merged[-1][1]))
        else:
            merged.append((on, off))
    points = [f"0 {low}"]
    for on, off in merged:
        points += [f"{on:.6e} {low}", f"{on + edge:.6e} {high}", f"{off:.6e} {high}", f"{off + edge:.6e} {low}"]
    return "pwl(" + " ".join(points) + ")"


def initial_levels(cell, stored, vdd):
    # a1 and a2 start on the wrong rail, so the write that follows sets their real levels
    levels = dict(CELLS[cell]["levels"][stored])
    if cell == "cell13t":
        levels["a1"], levels["a2"] = 1, 0
        values = {node: vdd * level for node, level in levels.items()}
        values["x"] = vdd - 0.4 if stored == 0 else 0.0
        return values
    return {node: vdd * level for node, level in levels.items()}


def slice_deck(cell, stored, strikes, schedule, header, netlist, vdd):
    lines = [f"* strike on {cell} holding {stored}",
             f".include {header}", f".include {netlist}", f".include {STDCELLS}",
             f".include {ROOT}/spice/wire_loads.sp"]
    lines += ["vdd vdd 0 {vdd}",

              "* phases through kit buffers",
              f"vplt plt_src 0 {pwl(schedule.target_select)}",
              f"vpln pln_src 0 {pwl(schedule.neighbour_select)}",
              f"vph ph_src 0 {pwl(schedule.target_select + schedule.neighbour_select)}",
              f"vrs rs_src 0 {pwl(schedule.rs)}",
              f"vpre pre_src 0 {pwl(schedule.precharge_off)}",
              f"vwlen wl_en_src 0 {pwl(schedule.wordline)}",
              f"vwen wen_src 0 {pwl(schedule.write)}", f"vdin din_src 0 {'{vdd}' if stored else 0}",
              "vse se_src 0 0"]
    for signal in ("plt", "pln", "ph", "rs", "pre", "wl_en", "wen", "din", "se"):
        lines.append(f"xbuf_{signal} {signal} {signal}_src vdd 0 sg13g2_buf_4")

    lines += ["* periphery",
              "xpulse rs rfp vdd 0 pulse_generator",
              "xrow_target plt ph wl_en rfp wl_t wlb_t rf_t rfb_t vdd 0 row_driver",
              "xrow_near pln ph wl_en rfp wl_n wlb_n rf_n rfb_n vdd 0 row_driver",
              "xprecharge pre bl blb vdd precharge",
              "xwrite din wen bl blb wcb vdd 0 write_driver",
              "xsense se bl blb dout vdd 0 sense_amplifier",
              "xwire_bit bl blb 0 bitline_wire", "xwire_wcb wcb 0 wcb_wire",
              "xwire_t wl_t wlb_t rf_t rfb_t 0 wordline_wire", "xwire_n wl_n wlb_n rf_n rfb_n 0 wordline_wire",

              "* cells",
              "xnear bl blb wl_n wlb_n rf_n rfb_n wcb vdd 0 cell13t"]
    if cell == "cell13t":
        lines.append("xcell bl blb wl_t wlb_t rf_t rfb_t wcb vdd 0 cell13t")
    else:
        lines.append("xcell bl blb wl_t vdd 0 dice12t")
    for node in CELLS[cell]["nodes"]:
        lines.append(f"xwire_{node} xcell.{node} 0 cell_node_wire")

    initial = initial_levels(cell, stored, vdd)
    near = initial_levels("cell13t", 1 - stored, vdd)
    near.update({"a1": vdd if stored == 1 else 0.45, "a2": vdd - 0.35 if stored == 1 else 0.0})
    lines.append(".ic " + " ".join(f"v(xcell.{node})={value:.4g}" for node, value in initial.items()))
    lines.append(".ic " + " ".join(f"v(xnear.{node})={value:.4g}" for node, value in near.items()))

    lines.append("* strikes")
    for index, strike in enumerate(strikes):
        lines.append(strike_source(f"istrike{index}", "xcell", strike, schedule.strike))
    # ngspice sets no breakpoints for exp sources, so a long step can jump over the strike; a zero pwl
    # source on the same node forces time points through the pulse
    corners = " ".join(f"{schedule.strike + delay:.6e} 0" for delay in (0, 2e-12, 5e-12, 15e-12, 30e-12,
                                                                         60e-12, 120e-12, 250e-12, 500e-12, 1e-9))
    lines.append(f"ibreak 0 xcell.{strikes[0].node if strikes else 'd'} pwl(0 0 {corners})")

    judged = CELLS[cell]["judge"]
    # the quiet hold may take long steps, the strike and the pulses are breakpoints
    longest = max(50e-12, schedule.stop / 1000)
    lines += [".control", "save " + " ".join(f"v(xcell.{node})" for node in judged),
              f"tran 2p {schedule.stop:.6e} 0 {longest:.3e}"]
    for node in judged:
        lines.append(f"meas tran judge_{node} find v(xcell.{node}) at={schedule.judge:.6e}")
    lines.append("wrdata judged.txt " + " ".join(f"v(xcell.{node})" for node in judged))
    lines += ["echo strike run complete", ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def run_deck(folder, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "judged.txt").unlink(missing_ok=True)
    (folder / "strike.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "strike.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "strike.log").write_text(log)
    if done.returncode != 0:
        log += f"\nerror: ngspice exit code {done.returncode}\n"
    return log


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


def classify(log, cell, stored, vdd):
    """upset, held or failed from an ngspice log; failed where any judged value is missing or garbled."""
    if ERRORS.search(log):
        return Outcome("failed", "ngspice reported an error")
    if "strike run complete" not in log:
        return Outcome("failed", "the run did not finish")
    values = {}
    for name, text in VALUE.findall(log):
        values[name.lower()] = text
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
    flipped = []
    for node in CELLS[cell]["state"]:
        if 0.3 * vdd < levels[node] < 0.7 * vdd:
            return Outcome("failed", f"no final state: {seen}")
        flipped.append((levels[node] > vdd / 2) != bool(CELLS[cell]["levels"][stored][node]))
    if all(flipped):
        return Outcome("upset", seen)
    if any(flipped):
        return Outcome("failed", f"no final state: {seen}")
    return Outcome("held", seen)


def recovery_ns(rows, cell, stored, vdd, strike_time, refresh_time):
    """Time from the strike until every judged node is back within 10 % of its rail or beyond it.

    The refresh itself disturbs d and db by charge sharing with a1 and a2, so the nodes are followed past
    the start of the refresh only when one of them is still out of its band then.
    """
    judged = CELLS[cell]["judge"]
    limits = []
    for node in judged:
        high = CELLS[cell]["levels"][stored][node] == 1
        limits.append((0.9 * vdd, high) if high else (0.1 * vdd, high))

    def outside(level, index):
        limit, high = limits[index]
        return level < limit if high else level > limit

    window = [row for row in rows if row[0] >= strike_time]
    before = [row for row in window if row[0] < refresh_time]
    if before and any(outside(before[-1][2 * index + 1], index) for index in range(len(judged))):
        before = window
    end = strike_time
    for index in range(len(judged)):
        previous = None
        for row in before:
            time, level = row[0], row[2 * index + 1]
            if previous and outside(previous[1], index) and not outside(level, index):
                limit = limits[index][0]
                share = (limit - previous[1]) / (level - previous[1])
                end = max(end, previous[0] + share * (time - previous[0]))
            previous = (time, level)
        if previous and outside(previous[1], index):
            end = max(end, previous[0])
    return (end - strike_time) * 1e9


def simulate(folder, cell, stored, strikes, schedule, environment):
    text = slice_deck(cell, stored, strikes, schedule, environment["header"], environment["netlist"],
                      environment["vdd"])
    log = run_deck(folder, text)
    outcome = classify(log, cell, stored, environment["vdd"])
    if outcome.state == "held":
        try:
            rows = read_waveforms(Path(folder) / "judged.txt", len(CELLS[cell]["judge"]))
        except (StrikeError, OSError, ValueError) as error:
            return Outcome("failed", f"waveforms: {error}")
        outcome.recovery_ns = recovery_ns(rows, cell, stored, environment["vdd"], schedule.strike, schedule.refresh)
    return outcome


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


def environment_from_signoff():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        raise StrikeError(f"signoff did not set {error}") from None
    return {"header": header.resolve(), "netlist": netlist.resolve(), "vdd": vdd, "folder": folder.resolve()}


def workers(default=6):
    text = os.environ.get("STRIKE_WORKERS", str(default))
    if not text.isdigit() or int(text) < 1:
        raise StrikeError(f"STRIKE_WORKERS is {text!r}")
    return int(text)


def in_parallel(function, jobs, count):
    with concurrent.futures.ProcessPoolExecutor(max_workers=count) as pool:
        return list(pool.map(function, jobs))
