import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strike

CHARGE_FC = 60.0
# The strike runs take the simulator's default tolerance, which cut their CPU time by a third; at tt
# every run kept its state, and the level runs that they start from keep the configuration's 1e-4
# (design notes, Strike evaluation).
RUN_OPTIONS = ".option reltol=1e-3"
MODES = ("sweep", "access")
# sweep points in the recovery window ahead of a pulse and from its start, short of its end
AHEAD = 2
INSIDE = 2


def sweep(on, off):
    ahead = [on - strike.RECOVERY_WINDOW * (1 - index / AHEAD) for index in range(AHEAD)]
    inside = [on + (off - on) * index / INSIDE for index in range(INSIDE)]
    return ahead + inside + [off]


def jobs(environment, prepared, mode="sweep"):
    """The sweeps through the rfa pulse and a neighbour's rfp pulse, which count against the row, or
    (mode access) the struck word's own access, printed as its access window."""
    found = []
    for stored in (0, 1):
        timing = prepared.timing[stored]
        rs_edge = strike.LEAD + strike.TICK
        wl_edge = strike.LEAD + 2 * strike.TICK
        for node, rising in strike.struck_nodes("cell13t", stored):
            hit = strike.Strike(node, CHARGE_FC, rising)
            tag = f"{stored}_{node}"

            if mode == "access":
                # the struck word's own access, counted apart
                own = [rs_edge + timing.rfp_on, rs_edge + (timing.rfp_on + timing.rfp_off) / 2,
                       wl_edge + timing.wl_on, wl_edge + timing.wl_off]
                for index, moment in enumerate(own):
                    found.append((f"access{index}_{tag}", "access", stored, hit,
                                  strike.access_strike(timing, "target", moment)))
                continue

            # around the refresh of every word; the first point is 10 ns ahead, the last right after its end
            points = sweep(timing.rfa_on, timing.refresh_off)
            for index, offset in enumerate(points):
                name = ("before" if index == 0 else "after" if index == len(points) - 1
                        else f"rfa{index}")
                found.append((f"{name}_{tag}", "refresh", stored, hit, strike.refresh_strike(timing, offset)))

            for index, offset in enumerate(sweep(timing.rfp_on, timing.rfp_off)):
                found.append((f"neighbour{index}_{tag}", "neighbour", stored, hit,
                              strike.access_strike(timing, "near", rs_edge + offset)))
    return [(name, group, stored, hit, schedule, prepared.levels[("cell13t", stored, False)], environment)
            for name, group, stored, hit, schedule in found]


def run(job):
    name, group, stored, hit, schedule, levels, environment = job
    folder = environment["folder"] / "strike1" / name
    return name, strike.simulate(folder, "cell13t", stored, [hit], schedule, levels, environment)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main(arguments=()):
    mode = arguments[0] if arguments else "sweep"
    if mode not in MODES:
        print(f"strike1: mode {mode!r}, not one of {', '.join(MODES)}", file=sys.stderr)
        return 2
    environment = strike.environment_from_signoff()
    count = strike.workers()
    try:
        prepared = strike.prepare(environment, count)
    except strike.StrikeError as error:
        print(f"strike1: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return 1
    timing = prepared.timing[0]
    print(f"interval_us = {timing.interval * 1e6:.3f}")
    print(f"tick_ns = {timing.tick_width * 1e9:.3f}")
    for stored, pulses in sorted(prepared.timing.items()):
        print(f"stored {stored}: rfa from {pulses.rfa_on * 1e9:.2f} to {pulses.refresh_off * 1e9:.2f} ns after "
              f"the tick, rfp from {pulses.rfp_on * 1e9:.2f} to {pulses.rfp_off * 1e9:.2f} ns after rs")

    environment["options"] = RUN_OPTIONS
    work = jobs(environment, prepared, mode)
    results = strike.in_parallel(run, work, count)

    # every run of a mode is of its own kind: sweeps count against the row, the access window apart
    recoveries = {}
    off_rail = {}
    for name, outcome in results:
        detail = ""
        if outcome.state == "held":
            detail = f", recovery {outcome.recovery_ns:.2f} ns, {outcome.off_rail_v:.3f} V off rail at the refresh"
            off_rail[name] = outcome.off_rail_v
        print(f"run {name}: {outcome.state}{detail}, {outcome.reason}, {outcome.cpu_seconds:.1f} s")
        if outcome.state == "held":
            recoveries[name] = outcome.recovery_ns
    upsets = sum(outcome.state == "upset" for _, outcome in results)
    failed = sum(outcome.state == "failed" for _, outcome in results)
    print(f"{'upsets' if mode == 'sweep' else 'access_window_upsets'} = {upsets}")
    print(f"runs = {len(results)}")
    print(f"failed = {failed}")
    status = 0
    if failed:
        print(f"strike1: {failed} runs failed", file=sys.stderr)
        status = 1
    elif not recoveries:
        print("strike1: no recovery time", file=sys.stderr)
        status = 1
    else:
        worst, value = strike.worst_recovery(recoveries)
        print(f"slowest recovery: {worst}")
        print(f"{'recovery_ns' if mode == 'sweep' else 'access_recovery_ns'} = {value:.3f}")
        # a node that the strike left floating drifts until the refresh; no row judges that level
        measured = {name: level for name, level in off_rail.items() if not math.isnan(level)}
        if measured:
            name, level = max(sorted(measured.items()), key=lambda item: item[1])
            print(f"furthest off rail at the following refresh: {name}")
            print(f"{'off_rail_v' if mode == 'sweep' else 'access_off_rail_v'} = {level:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
