import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strike

ITERATIONS = 9


def jobs(environment):
    found = []
    for cell in ("cell13t", "dice12t"):
        for stored in (0, 1):
            for primary, secondary in strike.ordered_pairs(cell, stored):
                found.append((cell, stored, primary, secondary, environment))
    return found


def search(job):
    cell, stored, primary, secondary, environment = job
    name = f"{cell}_{stored}_{primary[0]}_{secondary[0]}"
    folder = environment["folder"] / "strike2" / name
    schedule = strike.hold_schedule()

    def run(charge):
        strikes = [strike.Strike(primary[0], charge, primary[1]),
                   strike.Strike(secondary[0], charge * strike.SECONDARY, secondary[1])]
        return strike.simulate(folder, cell, stored, strikes, schedule, environment).state

    try:
        return job[:4], strike.bisect(run, iterations=ITERATIONS), ""
    except strike.StrikeError as error:
        return job[:4], None, str(error)


def main():
    environment = strike.environment_from_signoff()
    results = strike.in_parallel(search, jobs(environment), strike.workers())

    charges = {"cell13t": {}, "dice12t": {}}
    failures = 0
    for (cell, stored, primary, secondary), charge, error in results:
        label = f"stored {stored}, {primary[0]} then {secondary[0]}"
        if charge is None:
            failures += 1
            print(f"pair {cell} {label}: failed, {error}")
            continue
        never = " (never flips)" if charge >= strike.CEILING_FC else ""
        print(f"pair {cell} {label}: {charge:.1f} fC{never}")
        charges[cell][label] = charge
    if failures:
        print(f"strike2: {failures} pair searches failed", file=sys.stderr)
        return 1

    worst13, q13 = strike.lowest(charges["cell13t"])
    worstdice, qdice = strike.lowest(charges["dice12t"])
    print(f"most sensitive pair of cell13t: {worst13}")
    print(f"most sensitive pair of dice12t: {worstdice}")
    print(f"resolution: {strike.CEILING_FC / 2 ** ITERATIONS:.2f} fC")
    print(f"q13t_fc = {q13:.2f}")
    print(f"qdice_fc = {qdice:.2f}")
    print(f"ratio = {q13 / qdice:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
