import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strike
from strike2 import cpu_minutes, pair_name

# PMOS to NMOS width ratios tried beside the reference as drawn, unless DICE_RATIOS lists others
RATIOS = "0.4 0.5 1.0 1.5"


def widths(lines):
    """(PMOS, NMOS, total) width in um of a DICE subcircuit, whose devices of each type must be equally wide."""
    found = {model: set() for model in strike.MOS_MODELS}
    total = 0.0
    for line in lines[1:-1]:
        fields = line.split()
        model = next((field.lower() for field in fields if field.lower() in strike.MOS_MODELS), None)
        if model:
            parameters = strike.parameters_of(fields)
            width = strike.spice_number(parameters["w"]) * 1e6
            found[model].add(round(width, 4))
            total += width * strike.spice_number(parameters.get("m", "1"))
    if any(len(values) != 1 for values in found.values()):
        raise strike.StrikeError(f"DICE widths are not one a type: {found}")
    return found["sg13_lv_pmos"].pop(), found["sg13_lv_nmos"].pop(), total


def settle_job(job):
    folder, cell, stored, environment = job
    return strike.settle_levels(folder, cell, stored, environment)[0]


def main():
    environment = strike.environment_from_signoff()
    folder = environment["folder"] / "dice_sweep"
    try:
        ratios = [float(text) for text in os.environ.get("DICE_RATIOS", RATIOS).split()]
    except ValueError:
        print(f"dice_sweep: DICE_RATIOS is {os.environ['DICE_RATIOS']!r}", file=sys.stderr)
        return 1
    cells = ["dice12t"] + [strike.ratio_name(ratio) for ratio in ratios]
    try:
        count = strike.workers()
        sizes = {"dice12t": widths(strike.subckt_lines(environment["netlist"], "dice12t"))}
        for ratio in ratios:
            sizes[strike.ratio_name(ratio)] = widths(strike.ratio_dice(environment["netlist"], ratio)[1:])

        keys = [(cell, stored) for cell in cells for stored in (0, 1)]
        with concurrent.futures.ProcessPoolExecutor(max_workers=count) as pool:
            levels = dict(zip(keys, pool.map(settle_job, [(folder / f"levels_{cell}_{stored}", cell, stored,
                                                           environment) for cell, stored in keys])))
            groups = {cell: {} for cell in cells}
            for cell, stored in keys:
                for primary, secondary in strike.ordered_pairs(cell, stored):
                    name = pair_name(cell, stored, primary, secondary)
                    groups[cell][name] = strike.PairRun(name, folder / name.replace(" ", "_").replace(",", ""),
                                                        cell, stored, primary, secondary, strike.dice_strike(),
                                                        levels[(cell, stored)], environment)
            brackets, _ = strike.search(groups, lambda function, *jobs: list(pool.map(function, *jobs)))
    except strike.StrikeError as error:
        print(f"dice_sweep: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return 1

    for cell in cells:
        for name, (low, high) in sorted(brackets[cell].items()):
            never = " (never flips)" if low >= strike.CEILING_FC else ""
            print(f"pair {name}: ({low:g}, {high:g}) fC{never}")

    # one line a point, then its figures
    charges = {}
    for cell in cells:
        pmos, nmos, total = sizes[cell]
        weakest, charges[cell] = strike.lowest({name: high for name, (_, high) in brackets[cell].items()})
        print(f"{cell}: pmos {pmos:.4f} um, nmos {nmos:.4f} um, ratio {pmos / nmos:.3f}, "
              f"total {total:.3f} um, weakest pair {weakest}, {charges[cell]:.2f} fC")
    reference = charges["dice12t"]
    print(f"ratio_reference = {sizes['dice12t'][0] / sizes['dice12t'][1]:.4f}")
    print(f"qdice_reference_fc = {reference:.2f}")
    for ratio in ratios:
        cell = strike.ratio_name(ratio)
        print(f"qdice_ratio{round(ratio * 100)}_fc = {charges[cell]:.2f}")
    print(f"stronger_than_reference = {sum(charges[cell] > reference for cell in cells[1:])}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
