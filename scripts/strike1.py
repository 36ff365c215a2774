import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strike

CHARGE_FC = 60.0
LONG_HOLD = 100e-6
# strike times from the rise of rs on the neighbouring word, across its rf pulse
OFFSETS_NS = (-0.5, 0.25, 1.0, 2.5)


def jobs(environment):
    found = []
    for stored in (0, 1):
        for node, rising in strike.struck_nodes("cell13t", stored):
            hit = strike.Strike(node, CHARGE_FC, rising)
            found.append((f"hold_{stored}_{node}", stored, hit, strike.hold_schedule()))
            if node in ("a1", "a2"):
                found.append((f"long_{stored}_{node}", stored, hit, strike.hold_schedule(refresh_delay=LONG_HOLD)))
            for offset in OFFSETS_NS:
                found.append((f"near_{stored}_{node}_{offset:g}ns", stored, hit,
                              strike.neighbour_read_schedule(offset * 1e-9)))
    return [(name, stored, hit, schedule, environment) for name, stored, hit, schedule in found]


def run(job):
    name, stored, hit, schedule, environment = job
    folder = environment["folder"] / "strike1" / name
    return name, strike.simulate(folder, "cell13t", stored, [hit], schedule, environment)


def main():
    environment = strike.environment_from_signoff()
    work = jobs(environment)
    results = strike.in_parallel(run, work, strike.workers())

    recoveries = {"short": {}, "long": {}}
    for name, outcome in results:
        detail = f", recovery {outcome.recovery_ns:.2f} ns" if outcome.state == "held" else ""
        print(f"run {name}: {outcome.state}{detail}, {outcome.reason}")
        if outcome.state == "held":
            recoveries["long" if name.startswith("long") else "short"][name] = outcome.recovery_ns
    upsets = sum(outcome.state == "upset" for _, outcome in results)
    failed = sum(outcome.state == "failed" for _, outcome in results)
    print(f"upsets = {upsets}")
    print(f"runs = {len(results)}")
    print(f"failed = {failed}")
    if failed:
        print(f"strike1: {failed} runs failed", file=sys.stderr)
        return 1

    # the long hold leaves d floating until the refresh, so its recovery is printed apart
    for kind, figure in (("short", "recovery_ns"), ("long", "long_hold_recovery_ns")):
        if recoveries[kind]:
            worst, value = strike.worst_recovery(recoveries[kind])
            print(f"slowest recovery, {kind} hold: {worst}")
            print(f"{figure} = {value:.3f}")
    if not recoveries["short"] or not recoveries["long"]:
        print("strike1: no recovery time", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
