"""Simulation helpers of the command benches that run across refresh intervals."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_macro import average_current  # noqa: E402
from spiceraw import read_raw  # noqa: E402
from waveform import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such vector|unable to open|^\s*\.?meas\w*.*failed|"
                    r"too (few|many) parameters for subcircuit|unknown subckt|could not find")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


# Gear stalls on the self-cascode node of the refresh timer's reference when its trip latch fires.
# First order with a tight charge tolerance runs through; the 1e13 ohm shunt draws 0.13 pA from a node
# at 1.32 V, which moves a2 of a holding cell by about 3 mV in a 60 us interval.
TIMER_OPTIONS = ".option maxord=1 chgtol=1e-16 itl4=100 rshunt=1e13"
# steps above 20 ns into a trip also stalled it
TIMER_STEP = 20e-9
# the timer's supply ramp, 0 to vdd in 10 us, and the time after it from which ticks count
RAMP_END = 10.5e-6


class SimulationError(RuntimeError):
    pass


@dataclass
class Environment:
    header: Path
    netlist: Path
    vdd: float
    folder: Path


def environment():
    try:
        return Environment(header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                           netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                           vdd=float(os.environ["SIGNOFF_VDD"]),
                           folder=Path(os.environ["SIGNOFF_DIR"]).resolve())
    except (KeyError, ValueError) as error:
        raise SimulationError(f"signoff did not set {error}") from None


def includes(env):
    return [f".include {env.header}", f".include {env.netlist}", f".include {STDCELLS}"]


def run(folder, name, text):
    """Run one deck in its own folder and return {name: value} of every printed figure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{folder / name}: ngspice exit code {done.returncode}")
    found = ERRORS.search(log)
    if found:
        raise SimulationError(f"{folder / name}: {found.group(0).strip()}")
    if f"{name} complete" not in log:
        raise SimulationError(f"{folder / name}: the run did not finish")
    return {key.lower(): float(value) for key, value in VALUE.findall(log)}


# the restoring devices by their nets, because an extracted cell renumbers its devices
RESTORING = {"M11": ("sg13_lv_nmos", "a2"), "M10": ("sg13_lv_pmos", "a1")}


def device_size(netlist, cell, device):
    """(w, l) strings of M10 or M11 of a cell: the MOS with its gate on a1 or a2 and a terminal on d."""
    model, gate = RESTORING[device]
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "xX" and len(fields) > 5 and fields[5] == model:
            if fields[2] == gate and "d" in (fields[1], fields[3]):
                sizes = dict(field.split("=", 1) for field in fields if "=" in field)
                if "w" in sizes and "l" in sizes:
                    return sizes["w"], sizes["l"]
    raise SimulationError(f"no {device} with w and l in {cell} of {netlist}")


def thresholds(env):
    """|Vth| of M11 and M10 of cell13t: the gate voltage at 100 nA x W/L with |Vds| = 50 mV."""
    lines = ["* thresholds of the restoring devices"] + includes(env)
    sizes = {}
    for device in ("M11", "M10"):
        width, length = device_size(env.netlist, "cell13t", device)
        sizes[device] = (width, length, _metres(width) / _metres(length))
    width, length, ratio = sizes["M11"]
    lines += ["vdd vdd 0 {vdd}",
              f"xref11 dref11 gref11 0 0 sg13_lv_nmos w={width} l={length} ng=1 m=1",
              "vdref11 dref11 0 0.05", "vgref11 gref11 0 0"]
    current11 = 100e-9 * ratio
    width, length, ratio = sizes["M10"]
    lines += [f"xref10 dref10 gref10 vdd vdd sg13_lv_pmos w={width} l={length} ng=1 m=1",
              "vdref10 dref10 vdd -0.05", "vgref10 gref10 vdd 0"]
    current10 = 100e-9 * ratio
    lines += [".control",
              "dc vgref11 0 1.2 1m",
              f"meas dc vth11 find v(gref11) when i(vdref11)={-current11:.4e}",
              "dc vgref10 0 -1.2 -1m",
              f"meas dc gate10 find v(gref10) when i(vdref10)={current10:.4e}",
              "echo thresholds complete", ".endc", ".end"]
    values = run(env.folder / "thresholds", "thresholds", "\n".join(lines) + "\n")
    # gate10 is the gate voltage itself, the source sits at vdd
    return {"m11": values["vth11"], "m10": env.vdd - values["gate10"]}


def _metres(text):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


# tick levels that a rise and a fall pass, inside the rails at every supply of the specification
TICK_HIGH, TICK_LOW = 0.8, 0.3


def tran_to_ticks(count, start, stop, step):
    """Control lines of a transient that ends after the fall of the count-th tick from start, or at stop.

    ngspice breakpoints halt the run at each edge; a run that reaches stop is not resumed, because a
    resume after the end would start a new run. At tt the ticks of a stopped run matched those of a run
    to 400 us within 1 ppm."""
    done = f"time[length(time)-1] > {stop * 0.999:.4e}"
    lines = [f"stop when time > {start:.4e}", f"tran 10n {stop:.4e} 0 {step:.3e}", "let edges = 0",
             f"while edges < {count}"]
    for condition in (f"v(tick) < {TICK_LOW}", f"v(tick) > {TICK_HIGH}"):
        lines += [f"  if {done}", "    break", "  end", "  delete all", f"  stop when {condition}", "  resume"]
    lines += ["  let edges = edges + 1", "end", f"if time[length(time)-1] < {stop * 0.999:.4e}", "  delete all",
              f"  stop when v(tick) < {TICK_LOW}", "  resume", "end", "delete all"]
    return lines


def timer(env, stop=4e-4, count=4):
    """Tick times, interval, tick width and supply current of the refresh timer alone after a supply
    ramp of 10 us from 0, simulated to the fall of its count-th tick."""
    lines = ["* refresh timer from a supply ramp"] + includes(env) + [TIMER_OPTIONS]
    lines += [f"vdd vdd 0 pwl(0 0 10u {env.vdd})",
              "xtimer tick vdd 0 refresh_timer",
              "vload load 0 {vdd}",
              "xload tick_n tick load 0 sg13g2_inv_1",
              "ctick tick 0 5f",
              ".control", "save v(tick) i(vdd)", *tran_to_ticks(count, RAMP_END, stop, TIMER_STEP),
              "write timer.raw v(tick) i(vdd)",
              "echo timer complete", ".endc", ".end"]
    folder = env.folder / "timer"
    run(folder, "timer", "\n".join(lines) + "\n")
    return timer_figures(read_raw(folder / "timer.raw"), env.vdd, count, start=RAMP_END)


def timer_figures(data, vdd, count=4, start=0.0):
    """Ticks, interval, width and current from a timer run; the first interval, which still carries the
    settling of the reference after the ramp, is left out.

    tick follows vdd while the supply ramps through vdd/2, so crossings before start are not ticks.
    """
    ticks = list(crossings(data["time"], data["v(tick)"], vdd / 2, "rise", start=start))
    falls = list(crossings(data["time"], data["v(tick)"], vdd / 2, "fall", start=ticks[0] if ticks else start))
    if len(ticks) < count or len(falls) < count - 1:
        raise SimulationError(f"{len(ticks)} ticks of the timer, {count} needed")
    current = -average_current(data, "i(vdd)", ticks[1], ticks[count - 1])
    interval = (ticks[count - 1] - ticks[1]) / (count - 2)
    return {"ticks": ticks[:count], "interval": interval, "width": falls[1] - ticks[1], "current": current}


def cpu_minutes():
    """CPU time of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60
