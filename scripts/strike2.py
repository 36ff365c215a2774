import concurrent.futures
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strike


def pair_name(cell, stored, primary, secondary, when=""):
    return f"{cell} stored {stored}, {primary[0]} then {secondary[0]}" + (f", {when}" if when else "")


def runs(environment, prepared):
    """Pair runs of both cells; the 13T pairs are struck 10 ns ahead of a refresh and right after one."""
    folder = environment["folder"] / "strike2"
    groups = {"cell13t": {}, "dice12t": {}}
    for stored in (0, 1):
        timing = prepared.timing[stored]
        levels = prepared.levels[("cell13t", stored, False)]
        for primary, secondary in strike.ordered_pairs("cell13t", stored):
            for when, offset in (("before", timing.rfa_on - strike.BEFORE), ("after", timing.refresh_off)):
                name = pair_name("cell13t", stored, primary, secondary, when)
                groups["cell13t"][name] = strike.PairRun(
                    name, folder / name.replace(" ", "_").replace(",", ""), "cell13t", stored, primary, secondary,
                    strike.refresh_strike(timing, offset), levels, environment)
        for primary, secondary in strike.ordered_pairs("dice12t", stored):
            groups["dice12t"][pair_name("dice12t", stored, primary, secondary)] = dice_run(
                environment, prepared, stored, primary, secondary)
    return groups


def dice_run(environment, prepared, stored, primary, secondary, mim=None):
    name = pair_name("dice12t", stored, primary, secondary)
    folder = environment["folder"] / "strike2" / (name.replace(" ", "_").replace(",", "") + ("_mim" if mim else ""))
    return strike.PairRun(name, folder, "dice12t", stored, primary, secondary, strike.dice_strike(),
                          prepared.levels[("dice12t", stored, bool(mim))], environment, mim)


def single_pair(run, what):
    """(low, high) bracket of one pair run searched on its own worker, None after a failed run."""
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=1) as pool:
            brackets, _ = strike.search({run.cell: {run.name: run}},
                                        lambda function, *jobs: list(pool.map(function, *jobs)))
    except strike.StrikeError as error:
        print(f"strike2: {what}: {error}", file=sys.stderr)
        return None
    return brackets[run.cell][run.name]


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    environment = strike.environment_from_signoff()
    count = strike.workers()
    try:
        mim = strike.mim_on_d(environment["netlist"])
        prepared = strike.prepare(environment, count, dice=True, mim=mim)
        groups = runs(environment, prepared)
        with concurrent.futures.ProcessPoolExecutor(max_workers=count) as pool:
            brackets, _ = strike.search(groups, lambda function, *jobs: list(pool.map(function, *jobs)))
    except strike.StrikeError as error:
        print(f"strike2: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return 1

    print(f"interval_us = {prepared.timing[0].interval * 1e6:.3f}")
    for cell in ("cell13t", "dice12t"):
        for name, (low, high) in sorted(brackets[cell].items()):
            never = " (never flips)" if low >= strike.CEILING_FC else ""
            print(f"pair {name}: ({low:g}, {high:g}) fC{never}")
    worst13, q13 = strike.lowest({name: high for name, (_, high) in brackets["cell13t"].items()})
    worstdice, qdice = strike.lowest({name: high for name, (_, high) in brackets["dice12t"].items()})
    print(f"most sensitive pair of cell13t: {worst13}")
    print(f"most sensitive pair of dice12t: {worstdice}")
    print(f"q13t_fc = {q13:.2f}")
    print(f"qdice_fc = {qdice:.2f}")
    print(f"ratio = {q13 / qdice:.4f}")

    # the DICE with the 13T cell's MIM on each of its four nodes, on its weakest pair alone
    status = 0
    stored = int(worstdice.split("stored ")[1][0])
    pair = next(pair for pair in strike.ordered_pairs("dice12t", stored)
                if pair_name("dice12t", stored, *pair) == worstdice)
    if mim:
        width, length, _ = mim
        print(f"mim_area_um2 = {width * length * 1e12:.3f}")
        capped = single_pair(dice_run(environment, prepared, stored, *pair, mim), "equal-capacitance DICE")
        if capped is None:
            status = 1
        else:
            print(f"pair {worstdice} with MIM: ({capped[0]:g}, {capped[1]:g}) fC")
            print(f"qdice_cap_fc = {capped[1]:.2f}")
            print(f"ratio_equal_cap = {q13 / capped[1]:.4f}")
    else:
        print("no cap_cmim on d of cell13t, so the equal-capacitance DICE is the DICE above")
        print("mim_area_um2 = 0")
        print(f"ratio_equal_cap = {q13 / qdice:.4f}")

    # the DICE widened to the 13T cell's gate area, on the weakest pair of the DICE above
    run = None
    try:
        print(f"gate_area_13t_um2 = {strike.gate_area_um2(environment['netlist'], 'cell13t'):.3f}")
        print(f"gate_area_dice_um2 = {strike.gate_area_um2(environment['netlist'], 'dice12t'):.3f}")
        folder = environment["folder"] / "strike2" / (worstdice.replace(" ", "_").replace(",", "") + "_area")
        levels, _, _ = strike.settle_levels(folder.parent / f"levels_dice12t_area_{stored}", "dice12t_area", stored,
                                            environment)
        run = strike.PairRun(worstdice, folder, "dice12t_area", stored, *pair, strike.dice_strike(), levels,
                             environment)
    except strike.StrikeError as error:
        print(f"strike2: equal-area DICE: {error}", file=sys.stderr)
    wide = single_pair(run, "equal-area DICE") if run else None
    if wide is None:
        status = 1
    else:
        print(f"pair {worstdice} at equal gate area: ({wide[0]:g}, {wide[1]:g}) fC")
        print(f"qdice_area_fc = {wide[1]:.2f}")
        print(f"ratio_equal_area = {q13 / wide[1]:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
