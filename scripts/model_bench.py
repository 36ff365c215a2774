"""Block figures of the real-number model at one corner, the model's read, and a transistor read."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import refresh  # noqa: E402
import strike  # noqa: E402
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
# nothing switches in the idle slice, so the step serves only the drift
HOLD_STEP = 10e-6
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
             "xwl_arm_wire wl_arm 0 decoder_wire", "xwl_en_wire wl_en 0 decoder_wire", "vrows vrows 0 {vdd}", "vcellbl vcellbl 0 {vdd}", "vcells vcells 0 {vdd}"]
    lines.append("xdecoder a0 a1 a2 a3 wl_arm wl_en rfp rfa " + " ".join(
        f"{line}{row}" for line in ("wl", "wlb", "rf", "rfb") for row in range(16)) + " vrows 0 decoder")
    for row in range(16):
        nets = f"wl{row} wlb{row} rf{row} rfb{row}"
        lines += [f"xrow_wire{row} {nets} 0 wordline_wire", f"xrow_load{row} {nets} vrows 0 wordline_load",
                  f"xrow_cells{row} {nets} 0 wordline_cells cells=15",
                  f"xcell{row} vcellbl vcellbl {nets} vcellbl vcells 0 cell13t", cell_ic(f"xcell{row}", (row + 1) % 2)]
    return lines


def periphery(env):
    """Sequencer, phase buffers, pulse generator, decoder with its rows, and the column periphery of all 16
    columns, through one read of word 15."""
    vdd = env.vdd
    schedule = [Access(False, 15, CHECKER)]
    stimulus = timed_stimulus("model periphery", [FIRST_START], schedule, initial=[])
    lines = ["* model periphery"] + refresh.includes(env) + MACRO_OPTIONS
    lines += spice_files("wire_loads.sp", "cell_loads.sp", "decoder.sp", "phase_buffers.sp")
    lines += [f".include {ROOT}/build/rtl/sequencer.spice", stimulus,
              "vvdd vdd 0 {vdd}", "vvddl vddl 0 {vddl}", "vtick tick 0 0",
              "xsequencer clk rst_n req we pre_n_q wen_q rs_q wl_en_q se_q busy vddl 0 sequencer",
              "xphase pre_n_q wen_q rs_q wl_en_q se_q pre_n wen rs wl_arm wl_en se vdd 0 phase_buffers",
              "xphase_wire pre_n wen se 0 phase_wire", "cbusy busy 0 5f",
              "xpulse rs rfp vdd 0 pulse_generator"] + rows("tick")

    # the column periphery as the load of pre_n, wen and se, on its own supply; a small sink on each bl
    # while precharge is off gives every sense amplifier a split to resolve
    float_on, float_off = FIRST_START + TICK + 0.5e-9, FIRST_START + 5 * TICK
    lines.append("vcolumns vcolumns 0 {vdd}")
    for column in range(BITS):
        pair = f"bl{column} blb{column}"
        lines += [f"xprecharge{column} pre_n {pair} vcolumns precharge",
                  f"xwrite{column} din{column} wen {pair} wcb{column} vcolumns 0 write_driver",
                  f"xsense{column} se {pair} dout{column} vcolumns 0 sense_amplifier",
                  f"xbitline_wire{column} {pair} 0 bitline_wire", f"xwcb_wire{column} wcb{column} 0 wcb_wire",
                  f"xbitline_cells{column} {pair} wcb{column} 0 bitline_cells cells=16",
                  f"isink{column} bl{column} 0 pwl(0 0 {float_on:.4e} 0 {float_on + 0.1e-9:.4e} 1u "
                  f"{float_off:.4e} 1u {float_off + 0.1e-9:.4e} 0)",
                  f".ic v(xsense{column}.q)={vdd} v(xsense{column}.q_n)=0"]
    saves = ["v(clk)", "v(wl15)", "v(wlb15)", "v(se)", "i(vvdd)", "i(vvddl)"]
    stop = FIRST_START + 5 * TICK
    data = run_deck(env, "periphery", lines + control(lines, stop, 500e-12, saves, "periphery"))

    time = data["time"]
    half = vdd / 2
    clock_wl = first_crossing(time, data["v(clk)"], half, "rise", FIRST_START + 1.5 * TICK, FIRST_START + 2.5 * TICK)
    clock_se = first_crossing(time, data["v(clk)"], half, "rise", FIRST_START + 2.5 * TICK, FIRST_START + 3.5 * TICK)
    rises = crossings(time, data["v(wl15)"], half, "rise", clock_wl, clock_wl + TICK)
    if rises:
        wl_rise = rises[0]
        wl_fall = first_crossing(time, data["v(wl15)"], half, "fall", wl_rise, clock_wl + 2 * TICK)
        first, last = wl_rise - 1e-9, wl_fall + 1e-9
    else:
        # a wordline pulse that never reaches vdd/2 is of no width at that level; the cell still sees
        # its waveform, taken over the tick from its clock edge and timed at its peak
        inside = (time >= clock_wl) & (time <= clock_wl + TICK)
        if not np.any(inside):
            raise MeasureError("no samples of wl15 in the wordline tick")
        wl_rise = wl_fall = float(time[inside][np.argmax(data["v(wl15)"][inside])])
        first, last = clock_wl, clock_wl + TICK
    se_rise = first_crossing(time, data["v(se)"], half, "rise", clock_se, clock_se + TICK)
    se_low = first_crossing(time, data["v(se)"], 0.2 * vdd, "rise", clock_se, clock_se + TICK)
    se_high = first_crossing(time, data["v(se)"], 0.8 * vdd, "rise", clock_se, clock_se + TICK)

    # the wordline pulse as the cell sees it, from 1 ns ahead of its rise to 1 ns after its fall
    wordline = {}
    for line in ("wl", "wlb"):
        moments = np.arange(first, last, WAVE_STEP)
        levels = np.interp(moments, time, data[f"v({line}15)"])
        wordline[line] = [(0.0, float(levels[0]))] + [(float(moment - first + 1e-9), float(level))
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
    lines += [f"v{name} {name} 0 0" for name in ("a0", "a1", "a2", "a3", "wl_arm", "wl_en", "rfp")]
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


def slice_levels(env, interval, tick_width):
    """End-of-interval levels of the strike slice, with real row drivers, pulse generators and column
    periphery, after a write, a read and a refresh of the struck cell, in both values; and the pulse timing."""
    environment = strike.environment_from_signoff()
    found = {}
    for stored in (0, 1):
        try:
            levels, timing, _ = strike.settle_levels(env.folder / f"levels_{stored}", "cell13t", stored, environment,
                                                     interval, tick_width)
        except strike.StrikeError as error:
            raise refresh.SimulationError(str(error)) from None
        found[stored] = (levels, timing)
    return environment, found


def hold(env, environment, settled, interval):
    """Time from a refresh for a2 (holding 0) or a1 (holding 1) to come within 0.1 V of the M11 or M10
    threshold: the slice idles from its end-of-interval levels with the clock stopped."""
    vdd = env.vdd
    threshold = refresh.thresholds(env)
    limits = {0: ("xcell.a2", threshold["m11"] + 0.1, "fall"), 1: ("xcell.a1", vdd - threshold["m10"] - 0.1, "rise")}
    drift = []
    for stored, (node, level, direction) in limits.items():
        schedule = strike.Schedule({}, [(0.0, 0)], HOLD_STOP)
        control = [f"tran {HOLD_STOP / 100:.4e} {HOLD_STOP:.4e} 0 {HOLD_STEP:.3e}", f"save v({node})",
                   "write hold.raw", "echo hold complete"]
        text = strike.slice_deck("cell13t", stored, schedule, environment, levels=settled[stored][0], control=control)
        refresh.run(env.folder / f"hold_{stored}", "hold", text)
        data = read_raw(env.folder / f"hold_{stored}" / "hold.raw")
        found = crossings(data["time"], data[f"v({node})"], level, direction)
        drift.append(found[0] if found else HOLD_STOP)
    return {"retention_us": (interval + min(drift)) * 1e6, "retention_capped": float(min(drift) >= HOLD_STOP)}


def qcrit(environment, settled):
    """Upsetting primary charge on d of a stored 0, with 0.15 of it on a2, struck in the slice right after
    a refresh from the end-of-interval levels, to QCRIT_STEP_FC."""
    levels, timing = settled[0]
    pair = next(pair for pair in strike.ordered_pairs("cell13t", 0) if pair[0][0] == "d" and pair[1][0] == "a2")
    run = strike.PairRun("model d then a2", environment["folder"] / "qcrit", "cell13t", 0, *pair,
                         strike.refresh_strike(timing, timing.refresh_off), levels, environment)
    try:
        _, high = strike.refine(run, strike.coarse_bracket(run), QCRIT_STEP_FC)
    except strike.StrikeError as error:
        raise refresh.SimulationError(str(error)) from None
    return {"qcrit_fc": high, "qcrit_secondary": strike.SECONDARY}


def transistor_read(env):
    """A read of word 15 on the critical macro slice of the access bench, timer included, its cells and
    dout set by .ic so that every dout bit moves; timed from the wordline clock edge to the last dout
    crossing, as in the access bench."""
    schedule = [Access(False, 15, CHECKER)]
    stimulus = timed_stimulus("model read", [FIRST_START], schedule, initial=initial_state(schedule, critical=True))
    lines = ["* model transistor read"] + refresh.includes(env) + MACRO_OPTIONS
    lines += spice_files("wire_loads.sp", "cell_loads.sp", "column.sp", "decoder.sp", "phase_buffers.sp")
    lines += [f".include {ROOT}/build/rtl/sequencer.spice", f".include {ROOT}/spice/macro_critical.sp", stimulus,
              "vvdd vdd 0 {vdd}", "vvddl vddl 0 {vddl}", f"xmacro {MACRO_PORTS} macro_critical", "cbusy busy 0 5f"]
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
        environment, settled = slice_levels(env, timer["interval"], timer["width"])
        figures.update(hold(env, environment, settled, timer["interval"]))
        figures.update(qcrit(environment, settled))
        transistors = transistor_read(env)
        capped = figures.pop("retention_capped")
        secondary = figures.pop("qcrit_secondary")
        model = model_read(env, figures)
    except (refresh.SimulationError, MeasureError, RawError) as error:
        print(f"model: {error}", file=sys.stderr)
        print(f"cpu_minutes = {refresh.cpu_minutes():.2f}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"retention_capped = {capped:g}")
    print(f"qcrit_secondary = {secondary:g}")
    for name in ("split_mv", "sense_ns", "standby_ua", "refresh_ua"):
        print(f"{name} = {model[name]:.5g}")
    print(f"access_ns = {model['access_ns']:.4f}")
    print(f"transistor_access_ns = {transistors:.4f}")
    print(f"access_error_pct = {abs(model['access_ns'] - transistors) / transistors * 100:.3f}")
    print(f"cpu_minutes = {refresh.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
