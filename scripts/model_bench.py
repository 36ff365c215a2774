"""Block figures of the real-number model at one corner, the model's read, and a transistor read."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import refresh  # noqa: E402
from measure_macro import (BITS, CHECKER, FIRST_START, TICK, Access, MeasureError,  # noqa: E402
                           average_current)
from spiceraw import RawError, read_raw  # noqa: E402
from stimulus import cell_ic, initial_state, timed_stimulus  # noqa: E402
from waveform import crossings, first_crossing  # noqa: E402

ROOT = refresh.ROOT
MACRO_OPTIONS = [".option rshunt=1e13", ".option reltol=1e-3", ".option noopiter gminfactor=2"]
SPLITS_MV = (150.0, 450.0)
# bitline levels at which the read current is taken, below vdd
READ_DROPS = (0.0, 0.3)
WAVE_STEP = 20e-12
PRECHARGE_DROP = 0.3
TICK_AT = 15e-9
IDLE_WINDOW = (1e-9, 4.5e-9)
# a read is timed up to the specification's access limit
READ_LIMIT = 10e-9
CELLS_PER_ROW = 16
HOLD_STOP = 4e-3
STRIKE_RISE, STRIKE_FALL = 5e-12, 50e-12
QCRIT_RANGE_FC = (1.0, 257.0)
QCRIT_STEP_FC = 1.0
MACRO_PORTS = ("clk rst_n req we a0 a1 a2 a3 " + " ".join(f"din{bit}" for bit in range(BITS)) + " "
               + " ".join(f"dout{bit}" for bit in range(BITS)) + " busy vdd vddl 0")


def spice_files(*names):
    return [f".include {ROOT}/spice/{name}" for name in names]


def control(lines, stop, step, saves, name):
    return [".control", "set filetype=binary", "save " + " ".join(saves),
            f"tran {step / 5:.3e} {stop:.4e} 0 {step:.3e}", f"write {name}.raw", "rusage all", f"echo {name} complete",
            ".endc", ".end"]


def run_deck(env, name, lines):
    refresh.run(env.folder / name, name, "\n".join(lines) + "\n")
    try:
        return read_raw(env.folder / name / f"{name}.raw")
    except RawError as error:
        raise refresh.SimulationError(str(error)) from None


def rows(tick):
    """Refresh pulse generator, decoder and every row with its wire, 15 load cells and one drawn cell;
    the rows on vrows and the drawn cells on vcells."""
    lines = [f"xrefresh {tick} rfa vrows 0 refresh_pulse_generator", "xrfp_wire rfp 0 decoder_wire",
             "xwl_en_wire wl_en 0 decoder_wire", "vrows vrows 0 {vdd}", "vcellbl vcellbl 0 {vdd}", "vcells vcells 0 {vdd}"]
    lines.append("xdecoder a0 a1 a2 a3 wl_en rfp rfa " + " ".join(
        f"{line}{row}" for line in ("wl", "wlb", "rf", "rfb") for row in range(16)) + " vrows 0 decoder")
    for row in range(16):
        nets = f"wl{row} wlb{row} rf{row} rfb{row}"
        lines += [f"xrow_wire{row} {nets} 0 wordline_wire", f"xrow_load{row} {nets} vrows 0 wordline_load",
                  f"xrow_cells{row} {nets} 0 wordline_cells cells=15",
                  f"xcell{row} vcellbl vcellbl {nets} vcellbl vcells 0 cell13t", cell_ic(f"xcell{row}", (row + 1) % 2)]
    return lines


def periphery(env):
    """Sequencer, phase buffers, decoder with its rows, and the sense amplifiers on se, through one read
    of word 15."""
    vdd = env.vdd
    schedule = [Access(False, 15, CHECKER)]
    stimulus = timed_stimulus("model periphery", [FIRST_START], schedule, initial=[])
    lines = ["* model periphery"] + refresh.includes(env) + MACRO_OPTIONS
    lines += spice_files("wire_loads.sp", "cell_loads.sp", "decoder.sp", "phase_buffers.sp")
    lines += [f".include {ROOT}/build/rtl/sequencer.spice", stimulus,
              "vvdd vdd 0 {vdd}", "vvddl vddl 0 {vddl}", "vtick tick 0 0",
              "xsequencer clk rst_n req we pre_n_q wen_q rs_q wl_en_q se_q busy vddl 0 sequencer",
              "xphase pre_n_q wen_q rs_q wl_en_q se_q pre_n wen rs wl_en se vdd 0 phase_buffers",
              "xphase_wire pre_n wen se 0 phase_wire", "cbusy busy 0 5f",
              "xpulse rs rfp vdd 0 pulse_generator"] + rows("tick")

    # sense amplifiers as the load of se, on held bitlines and their own supply
    lines += ["vsense vsense 0 {vdd}", "vsense_bl sense_bl 0 {vdd}", f"vsense_blb sense_blb 0 {vdd - 0.05:.4f}"]
    for column in range(BITS):
        lines += [f"xsense{column} se sense_bl sense_blb dout{column} vsense 0 sense_amplifier",
                  f".ic v(xsense{column}.q)={vdd} v(xsense{column}.q_n)=0"]
    saves = ["v(clk)", "v(wl15)", "v(wlb15)", "v(se)", "i(vvdd)", "i(vvddl)"]
    stop = FIRST_START + 5 * TICK
    data = run_deck(env, "periphery", lines + control(lines, stop, 500e-12, saves, "periphery"))

    time = data["time"]
    half = vdd / 2
    clock_wl = first_crossing(time, data["v(clk)"], half, "rise", FIRST_START + 1.5 * TICK, FIRST_START + 2.5 * TICK)
    clock_se = first_crossing(time, data["v(clk)"], half, "rise", FIRST_START + 2.5 * TICK, FIRST_START + 3.5 * TICK)
    wl_rise = first_crossing(time, data["v(wl15)"], half, "rise", clock_wl, clock_wl + TICK)
    wl_fall = first_crossing(time, data["v(wl15)"], half, "fall", wl_rise, clock_wl + 2 * TICK)
    se_rise = first_crossing(time, data["v(se)"], half, "rise", clock_se, clock_se + TICK)
    se_low = first_crossing(time, data["v(se)"], 0.2 * vdd, "rise", clock_se, clock_se + TICK)
    se_high = first_crossing(time, data["v(se)"], 0.8 * vdd, "rise", clock_se, clock_se + TICK)

    # the wordline pulse as the cell sees it, from 1 ns ahead of its rise to 1 ns after its fall
    wordline = {}
    for line in ("wl", "wlb"):
        moments = np.arange(wl_rise - 1e-9, wl_fall + 1e-9, WAVE_STEP)
        levels = np.interp(moments, time, data[f"v({line}15)"])
        wordline[line] = [(0.0, float(levels[0]))] + [(float(moment - wl_rise + 2e-9), float(level))
                                                      for moment, level in zip(moments, levels)]

    # idle currents in reset, before the clock starts
    idle = {source: -average_current(data, f"i({source})", *IDLE_WINDOW) for source in ("vvdd", "vvddl")}
    return wordline, {"clock_to_wordline_ns": (wl_rise - clock_wl) * 1e9,
            "wordline_ns": (wl_fall - wl_rise) * 1e9,
            "clock_to_se_ns": (se_rise - clock_se) * 1e9,
            "se_edge_ns": (se_high - se_low) / 0.6 * 1e9,
            "periphery_idle_ua": idle["vvdd"] * 1e6,
            "sequencer_idle_ua": idle["vvddl"] * 1e6}


def refresh_pulse(env, tick_width):
    """One tick of the timer's width into the refresh pulse generator and every row: rfa width, idle
    current of the rows and the charge of the pulse."""
    vdd = env.vdd
    lines = ["* model refresh"] + refresh.includes(env) + [".option rshunt=1e13"]
    lines += spice_files("wire_loads.sp", "cell_loads.sp", "decoder.sp")
    lines += [f"v{name} {name} 0 0" for name in ("a0", "a1", "a2", "a3", "wl_en", "rfp")]
    lines += [f"vtick tick_src 0 pwl(0 0 {TICK_AT:.4e} 0 {TICK_AT + 300e-12:.4e} {vdd} "
              f"{TICK_AT + 300e-12 + tick_width:.4e} {vdd} {TICK_AT + 600e-12 + tick_width:.4e} 0)",
              "vbench vbench 0 {vdd}", "xtick tick tick_src vbench 0 sg13g2_buf_1"] + rows("tick")
    stop = TICK_AT + tick_width + 12e-9
    data = run_deck(env, "refresh", lines + control(lines, stop, 500e-12, ["v(rf0)", "i(vrows)", "i(vcells)"],
                                                    "refresh"))

    time = data["time"]
    rf_rise = first_crossing(time, data["v(rf0)"], vdd / 2, "rise", TICK_AT, stop)
    rf_fall = first_crossing(time, data["v(rf0)"], vdd / 2, "fall", rf_rise, stop)

    # charge over the currents just before the tick; the drawn cell stands for its row
    idle = -average_current(data, "i(vrows)", *IDLE_WINDOW)
    charge = 0.0
    for source, share in (("vrows", 1), ("vcells", CELLS_PER_ROW)):
        before = -average_current(data, f"i({source})", TICK_AT - 4e-9, TICK_AT - 0.5e-9)
        charge += (-average_current(data, f"i({source})", TICK_AT, stop) - before) * share * (stop - TICK_AT)
    return {"rfa_ns": (rf_fall - rf_rise) * 1e9, "rows_idle_ua": idle * 1e6, "refresh_charge_pc": charge * 1e12}


def wordline_pwl(name, node, wave):
    points = " ".join(f"{time:.5e} {level:.4f}" for time, level in wave)
    return f"v{name} {node} 0 pwl({points})"


def cell(env, wordline):
    """Charge that the drawn cell draws from its bitline through the wordline pulse that the periphery
    gives, with the bitline held at vdd and below it, in the weaker of the two stored values."""
    vdd = env.vdd
    lines = ["* model cell"] + refresh.includes(env) + [".option rshunt=1e13"]
    lines += ["vdd vdd 0 {vdd}", "vrf rf 0 0", "vrfb rfb 0 {vdd}", "vwcb wcb 0 {vdd}",
              wordline_pwl("wl", "wl", wordline["wl"]), wordline_pwl("wlb", "wlb", wordline["wlb"])]
    saves = []
    for value in (0, 1):
        for index, drop in enumerate(READ_DROPS):
            name = f"read{value}_{index}"
            read, other = (f"{name}_bl", f"{name}_blb") if value == 0 else (f"{name}_blb", f"{name}_bl")
            lines += [f"v{read} {read} 0 {vdd - drop:.4f}", f"v{other} {other} 0 {vdd:.4f}",
                      f"x{name} {name}_bl {name}_blb wl wlb rf rfb wcb vdd 0 cell13t", cell_ic(f"x{name}", value)]
            saves.append(f"i(v{read})")
    stop = wordline["wl"][-1][0]
    data = run_deck(env, "cell", lines + control(lines, stop, 20e-12, saves, "cell"))

    # charge over the leakage before the pulse
    start = wordline["wl"][1][0]
    figures = {}
    for value in (0, 1):
        read = "bl" if value == 0 else "blb"
        charges = []
        for index in range(len(READ_DROPS)):
            source = f"i(vread{value}_{index}_{read})"
            before = -average_current(data, source, 0.2 * start, 0.9 * start)
            charges.append((-average_current(data, source, start, stop) - before) * (stop - start))
        figures[value] = (charges[0], (charges[0] - charges[1]) / (READ_DROPS[1] - READ_DROPS[0]))
    weaker = min(figures.values())
    return {"read_charge_fc": weaker[0] * 1e15, "read_fall_ff": weaker[1] * 1e15}


def column(env):
    """Bitline capacitance of a 16-cell column, from the charge that precharge returns to two bitlines set
    below vdd less the leakage before it, and the idle current of the column with its cells."""
    vdd = env.vdd
    rows = range(16)
    lines = ["* model column"] + refresh.includes(env) + [".option rshunt=1e13"]
    lines += spice_files("wire_loads.sp", "column.sp")
    lines += ["vcolumn vcolumn 0 {vdd}", "vdd vdd 0 {vdd}", "vwl wl 0 0", "vwlb wlb 0 {vdd}", "vrf rf 0 0",
              "vrfb rfb 0 {vdd}", "vwen wen 0 0", "vse se 0 0", "vdin din 0 0",
              "vpre pre_n 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)"]
    lines.append("xcolumn " + " ".join(f"{line}" for line in ["wl"] * 16 + ["wlb"] * 16 + ["rf"] * 16 + ["rfb"] * 16)
                 + " pre_n wen se din dout vcolumn 0 column")
    lines += [cell_ic(f"xcolumn.xcell{row}", row % 2) for row in rows]
    lines.append(f".ic v(xcolumn.bl)={vdd - PRECHARGE_DROP:.4f} v(xcolumn.blb)={vdd - PRECHARGE_DROP:.4f}")
    lines.append(f".ic v(xcolumn.xsense.q)={vdd} v(xcolumn.xsense.q_n)=0")
    data = run_deck(env, "column", lines + control(lines, 6e-9, 20e-12, ["i(vcolumn)"], "column"))

    leak = -average_current(data, "i(vcolumn)", 1.5e-9, 1.95e-9)
    charge = -average_current(data, "i(vcolumn)", 2e-9, 6e-9) * 4e-9 - leak * 4e-9
    idle = -average_current(data, "i(vcolumn)", 5.5e-9, 6e-9)
    return {"bitline_ff": charge / (2 * PRECHARGE_DROP) * 1e15, "column_idle_ua": idle * 1e6}


def sense(env, bitline_ff, se_edge_ns):
    """Sense delay from se to dout at two splits, both polarities, bitlines floating on the column's
    capacitance and dout loaded as in the macro benches."""
    vdd = env.vdd
    lines = ["* model sense"] + refresh.includes(env) + [".option rshunt=1e13"]
    rise = se_edge_ns * 1e-9
    lines += ["vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}",
              f"vse se 0 pwl(0 0 1n 0 {1e-9 + rise:.4e} {vdd})"]
    saves = ["v(se)"]
    for split in SPLITS_MV:
        for value in (0, 1):
            name = f"s{int(split)}_{value}"
            low, high = (f"{name}_bl", f"{name}_blb") if value == 0 else (f"{name}_blb", f"{name}_bl")
            lines += [f"c{name}_bl {name}_bl 0 {bitline_ff:.3f}f", f"c{name}_blb {name}_blb 0 {bitline_ff:.3f}f",
                      f"x{name} se {name}_bl {name}_blb {name}_dout vdd 0 sense_amplifier",
                      f"x{name}_load {name}_next {name}_dout vbench 0 sg13g2_buf_1", f"c{name}_wire {name}_dout 0 7f",
                      f".ic v({low})={vdd - split / 1000:.4f} v({high})={vdd:.4f}",
                      f".ic v(x{name}.q)={0 if value else vdd} v(x{name}.q_n)={vdd if value else 0}"]
            saves.append(f"v({name}_dout)")
    data = run_deck(env, "sense", lines + control(lines, 4e-9, 10e-12, saves, "sense"))

    time = data["time"]
    se = first_crossing(time, data["v(se)"], vdd / 2, "rise", 0, 3e-9)
    delays = {}
    for split in SPLITS_MV:
        latest = 0.0
        for value in (0, 1):
            name = f"s{int(split)}_{value}"
            direction = "rise" if value else "fall"
            latest = max(latest, first_crossing(time, data[f"v({name}_dout)"], vdd / 2, direction, se, 4e-9) - se)
        delays[split] = latest * 1e9
    small, large = SPLITS_MV
    return {"sense_ref_mv": large, "sense_ref_ns": delays[large],
            "sense_slope_ns": (delays[small] - delays[large]) / np.log(large / small)}


def hold(env):
    """Time for a1 or a2 of a held cell to drift from its written level to 0.1 V of M10 or M11 overdrive."""
    vdd = env.vdd
    threshold = refresh.thresholds(env)
    lines = ["* model hold"] + refresh.includes(env) + [".option rshunt=1e13"]
    lines += ["vwl wl 0 0", "vwlb wlb 0 {vdd}", "vrf rf 0 0", "vrfb rfb 0 {vdd}", "vwcb wcb 0 {vdd}"]
    lines += ["vdd vdd 0 {vdd}", "vbl bl 0 {vdd}"]
    for value in (0, 1):
        lines += [f"xhold{value} bl bl wl wlb rf rfb wcb vdd 0 cell13t", cell_ic(f"xhold{value}", value)]
    data = run_deck(env, "hold", lines + control(lines, HOLD_STOP, 2e-6, ["v(xhold0.a2)", "v(xhold1.a1)"], "hold"))

    time = data["time"]
    limits = {"v(xhold0.a2)": (threshold["m11"] + 0.1, "fall"), "v(xhold1.a1)": (vdd - threshold["m10"] - 0.1, "rise")}
    drift = []
    for node, (level, direction) in limits.items():
        found = crossings(time, data[node], level, direction)
        drift.append(found[0] if found else HOLD_STOP)
    return {"retention_us": min(drift) * 1e6, "retention_capped": float(min(drift) >= HOLD_STOP)}


def upset(env, charge_fc):
    """Equal charge on d and a2 of a held cell storing 0, then an unboosted refresh; True where d flips."""
    vdd = env.vdd
    folder = env.folder / "qcrit" / f"q{charge_fc:g}"
    peak = charge_fc * 1e-15 / (STRIKE_FALL - STRIKE_RISE)
    lines = ["* model strike"] + refresh.includes(env) + [".option rshunt=1e13"]
    lines += ["vdd vdd 0 {vdd}", "vbl bl 0 {vdd}", "vwl wl 0 0", "vwlb wlb 0 {vdd}", "vwcb wcb 0 {vdd}",
              "vrf rf 0 pwl(0 0 30n 0 30.1n {vdd} 33n {vdd} 33.1n 0)",
              "vrfb rfb 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 33n 0 33.1n {vdd})",
              "xcell bl bl wl wlb rf rfb wcb vdd 0 cell13t", cell_ic("xcell", 0),
              f"istrike_d 0 xcell.d exp(0 {peak:.6e} 2n {STRIKE_RISE:g} 2n {STRIKE_FALL:g})",
              f"istrike_a2 xcell.a2 0 exp(0 {peak:.6e} 2n {STRIKE_RISE:g} 2n {STRIKE_FALL:g})",
              # exp sources set no breakpoints, so a zero pwl puts time points on the strike
              "vpoint point 0 pwl(0 0 2n 0 2.01n 0 2.05n 0 2.1n 0 2.2n 0)", "rpoint point 0 1k",
              ".control", "tran 1p 45n 0 20p", "let d_end = v(xcell.d)[length(time) - 1]", "print d_end",
              "echo strike complete", ".endc", ".end"]
    values = refresh.run(folder, "strike", "\n".join(lines) + "\n")
    if "d_end" not in values:
        raise refresh.SimulationError(f"{folder}: no d_end")
    return values["d_end"] > vdd / 2


def qcrit(env):
    """Critical charge of the pair on d and a2 by bisection to QCRIT_STEP_FC."""
    low, high = QCRIT_RANGE_FC
    if upset(env, low) or not upset(env, high):
        raise refresh.SimulationError(f"the pair charge is not bracketed by {low} and {high} fC")
    while high - low > QCRIT_STEP_FC:
        middle = (low + high) / 2
        if upset(env, middle):
            high = middle
        else:
            low = middle
    return {"qcrit_fc": high}


def transistor_read(env):
    """A read of word 15 on the critical macro slice, its cells and dout set by .ic so that every dout
    bit moves; timed from the wordline clock edge to the last dout crossing, as in the access bench.

    The core runs without its refresh timer, with tick held low: the read ends some 10 us before the
    timer's first tick, and the timer's reference held the operating point for 50 of its 60 s at tt."""
    schedule = [Access(False, 15, CHECKER)]
    initial = initial_state(schedule, critical=True, core="xmacro")
    stimulus = timed_stimulus("model read", [FIRST_START], schedule, initial=initial)
    lines = ["* model transistor read"] + refresh.includes(env) + MACRO_OPTIONS
    lines += spice_files("wire_loads.sp", "cell_loads.sp", "column.sp", "decoder.sp", "phase_buffers.sp")
    lines += [f".include {ROOT}/build/rtl/sequencer.spice", f".include {ROOT}/spice/macro_critical.sp", stimulus,
              "vvdd vdd 0 {vdd}", "vvddl vddl 0 {vddl}", "vtick tick 0 0", f"xmacro tick {MACRO_PORTS} macro_critical_core",
              "cbusy busy 0 5f"]
    saves = ["v(clk)"] + [f"v(dout{position})" for position in range(BITS)]
    stop = FIRST_START + 2 * TICK + READ_LIMIT
    data = run_deck(env, "read", lines + control(lines, stop, 500e-12, saves, "read"))

    time = data["time"]
    half = env.vdd / 2
    edge = first_crossing(time, data["v(clk)"], half, "rise", FIRST_START + 1.5 * TICK, FIRST_START + 2.5 * TICK)
    latest = 0.0
    for position in range(BITS):
        direction = "rise" if (CHECKER >> position) & 1 else "fall"
        latest = max(latest, first_crossing(time, data[f"v(dout{position})"], half, direction, edge, stop) - edge)
    return latest * 1e9


def model_read(env, figures):
    """The model's own read of word 15 after word 14, in Icarus."""
    folder = env.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    sources = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "loftra_model.sv", ROOT / "model" / "read_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", "read.vvp", *map(str, sources)], cwd=folder,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise refresh.SimulationError(f"iverilog: {build.stdout}{build.stderr}")
    done = subprocess.run(["vvp", "-n", "read.vvp", "+figures=figures.txt"], cwd=folder, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (folder / "read.log").write_text(log)
    values = {key.lower(): float(value) for key, value in refresh.VALUE.findall(log)}
    if done.returncode != 0 or "FATAL" in log.upper() or "access_ns" not in values:
        raise refresh.SimulationError(f"model read failed:\n{log}")
    return values


def main():
    try:
        env = refresh.environment()
        timer = refresh.timer(env)
        figures = {"vdd": env.vdd, "interval_us": timer["interval"] * 1e6,
                   "first_tick_us": (timer["ticks"][0] - refresh.RAMP_END) * 1e6,
                   "timer_na": timer["current"] * 1e9}
        wordline, found = periphery(env)
        figures.update(found)
        figures.update(refresh_pulse(env, timer["width"]))
        figures.update(cell(env, wordline))
        figures.update(column(env))
        figures.update(sense(env, figures["bitline_ff"], figures["se_edge_ns"]))
        figures.update(hold(env))
        figures.update(qcrit(env))
        transistors = transistor_read(env)
        capped = figures.pop("retention_capped")
        model = model_read(env, figures)
    except (refresh.SimulationError, MeasureError, RawError) as error:
        print(f"model: {error}", file=sys.stderr)
        print(f"cpu_minutes = {refresh.cpu_minutes():.2f}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"retention_capped = {capped:g}")
    for name in ("split_mv", "sense_ns", "standby_ua", "refresh_ua"):
        print(f"{name} = {model[name]:.5g}")
    print(f"access_ns = {model['access_ns']:.4f}")
    print(f"transistor_access_ns = {transistors:.4f}")
    print(f"access_error_pct = {abs(model['access_ns'] - transistors) / transistors * 100:.3f}")
    print(f"cpu_minutes = {refresh.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
