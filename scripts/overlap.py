"""Refresh pulses that meet an access of their own row: gate stress on the row and read-back.

The critical macro runs five accesses of word 15 with the sequencer, and a refresh tick is placed in
each so that its rfa pulse spans an edge of word 15's wordline. The tick is replayed through a kit
buffer, because the timer cannot be made to tick at a chosen time.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import refresh  # noqa: E402
from gate_stress import instance_nodes, mos_devices, refresh_devices, saved_nodes, stress  # noqa: E402
from hold_macro import deck, run_macro, tick_pwl  # noqa: E402
from measure_macro import BITS, FIRST_START, TICK, Access, MeasureError, read_results  # noqa: E402
from spiceraw import RawError  # noqa: E402
from stimulus import initial_state, timed_stimulus  # noqa: E402
from waveform import crossings, value_at  # noqa: E402

ACCESS_TIME = 8 * TICK
ROW = 15
ONES = 0xFFFF
ZEROS = 0x0000

# every cell of the row flips in each write and holds one value in each read, so that the charge the
# cells couple onto rf and rfb adds up in one direction
SCHEDULE = [Access(True, ROW, ONES), Access(False, ROW, ONES), Access(True, ROW, ZEROS),
            Access(False, ROW, ZEROS), Access(True, ROW, ONES)]
# the wordline edge that each access's rfa pulse spans, and the tick's rise before the clock edge of
# tick 2 (wordline rise) or tick 4 (write wordline fall); the leads put the kick of rf from well ahead
# of the wordline rise to about on it
EDGES = ["fall", "rise", "rise", "rise", "rise"]
TICK_LEADS = [3.5e-9, 3.0e-9, 1.5e-9, 2.0e-9, 2.5e-9]
TICK_WIDTH = 2e-9
# at 500 ps the run stopped at fs with a too small step at a stimulus buffer, at 200 ps it ran through
MAXIMUM_STEP = 200e-12
# the shunt gives a1 and a2 of the cells left without .ic a DC path; without it the operating point
# failed at sf
OPTIONS = ".option noopiter gminfactor=2 rshunt=1e13"

ROW_DRIVER_PORTS = {"pl": "xmacro.xdecoder.pl3", "ph": "xmacro.xdecoder.ph3", "wl_arm": "xmacro.wl_arm",
                    "wl_en": "xmacro.wl_en",
                    "rfp": "xmacro.rfp", "rfa": "xmacro.rfa", "wl": f"xmacro.wl{ROW}",
                    "wlb": f"xmacro.wlb{ROW}", "rf": f"xmacro.rf{ROW}", "rfb": f"xmacro.rfb{ROW}",
                    "vdd": "vdd", "vss": "0"}


def cell_instance(column):
    return f"xmacro.xcolumn{column}.xcell{ROW}"


def cell_ports(column):
    return {"bl": f"xmacro.xcolumn{column}.bl", "blb": f"xmacro.xcolumn{column}.blb",
            "wl": f"xmacro.wl{ROW}", "wlb": f"xmacro.wlb{ROW}", "rf": f"xmacro.rf{ROW}",
            "rfb": f"xmacro.rfb{ROW}", "wcb": f"xmacro.xcolumn{column}.wcb", "vdd": "vdd", "vss": "0"}


def tick_times(starts):
    times = []
    for start, edge, lead in zip(starts, EDGES, TICK_LEADS):
        clock_edge = start + (2 if edge == "rise" else 4) * TICK
        times.append(clock_edge - lead)
    return times


def judged_devices(text):
    """(label, devices, nodes) of the row driver and of M5 and M8 of every cell of the row."""
    groups = [("row driver", mos_devices(text, "row_driver"),
               instance_nodes(text, "row_driver", f"xmacro.xdecoder.xrow{ROW}", ROW_DRIVER_PORTS))]
    cell = refresh_devices(mos_devices(text, "cell13t"))
    for column in range(BITS):
        nodes = instance_nodes(text, "cell13t", cell_instance(column), cell_ports(column), cell)
        groups.append((f"cell {column}", cell, nodes))
    return groups


def edge_checks(data, starts, vdd):
    """rf at each spanned wordline edge; an edge that its rfa pulse does not span fails the bench."""
    time = data["time"]
    wordline = data[f"v(xmacro.wl{ROW})"]
    levels = []
    for index, (start, edge) in enumerate(zip(starts, EDGES)):
        found = crossings(time, wordline, vdd / 2, edge, start, start + ACCESS_TIME)
        if not found:
            raise MeasureError(f"access {index}: no wordline {edge} of row {ROW}")
        moment = found[0]
        rfa = value_at(time, data["v(xmacro.rfa)"], moment)
        if rfa < vdd / 2:
            raise MeasureError(f"access {index}: rfa is {rfa:.3f} V at the wordline {edge}, not high")
        rf = value_at(time, data[f"v(xmacro.rf{ROW})"], moment)
        print(f"access {index}: wordline {edge} at {moment * 1e9:.3f} ns, rfa {rfa:.3f} V, rf {rf:.3f} V")
        levels.append(rf)
    return levels


def main():
    status = 0
    try:
        env = refresh.environment()
        text = env.netlist.read_text()
        groups = judged_devices(text)
        nodes = set()
        for _, _, mapping in groups:
            nodes.update(saved_nodes(mapping))
        starts = [FIRST_START + index * ACCESS_TIME for index in range(len(SCHEDULE))]
        # only rows 14 and 15 start from .ic, because every .ic node costs time in each iteration of
        # the operating point
        initial = [line for line in initial_state(SCHEDULE, critical=True, core="xmacro")
                   if not any(f"xcolumn{BITS - 1}.xcell{row}." in line for row in range(14))]
        stimulus = timed_stimulus("overlap", starts, SCHEDULE, initial=initial)
        # the last write has moved its cells by tick 4
        stop = starts[-1] + 4 * TICK
        ticks = tick_pwl(env, tick_times(starts), TICK_WIDTH)
        extra = [f"v({node})" for node in sorted(nodes)] + [f"v(xmacro.wl{ROW})"]
        data = run_macro(env, "overlap", deck(env, "overlap", "macro_critical", stimulus, [], ticks, stop,
                                               maximum_step=MAXIMUM_STEP, options=OPTIONS, extra=extra))

        errors, lines = read_results(data, SCHEDULE, env.vdd, starts=starts)
        for line in lines:
            print(line)
        edge_checks(data, starts, env.vdd)

        # from the first access on, after the operating point has settled
        inside = data["time"] >= starts[0]
        worst = {}
        for label, devices, mapping in groups:
            for name, value in stress(data, devices, mapping, inside).items():
                worst[f"{label} {name}"] = value
        ranked = sorted(worst.items(), key=lambda item: (-item[1], item[0]))
        for name, value in ranked[:8]:
            print(f"gate stress {name}: {value:.4f} V")
        cells = max(value for name, value in worst.items() if name.startswith("cell"))
        driver = max(value for name, value in worst.items() if name.startswith("row driver"))
        print(f"rf_peak_v = {float(np.max(data[f'v(xmacro.rf{ROW})'][inside])):.4f}")
        print(f"rfb_lowest_v = {float(np.min(data[f'v(xmacro.rfb{ROW})'][inside])):.4f}")
        print(f"cell_stress_v = {cells:.4f}")
        print(f"driver_stress_v = {driver:.4f}")
        print(f"gate_stress_v = {max(cells, driver):.4f}")
        print(f"errors = {errors}")
    except (refresh.SimulationError, MeasureError, RawError, KeyError, OSError) as error:
        print(f"overlap: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_minutes = {refresh.cpu_minutes():.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
