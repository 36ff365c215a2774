import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import strike
import strike1

VDD = 1.2


def log(**values):
    lines = ["Circuit: strike", "Doing analysis at TEMP = 27.000000"]
    lines += [f"{name:<20}=  {value}" for name, value in values.items()]
    return "\n".join(lines + ["strike run complete", ""])


def test_held_and_upset_from_final_state():
    assert strike.classify(log(judge_d="1.19e+00", judge_db="2.1e-03"), "cell13t", 1, VDD).state == "held"
    assert strike.classify(log(judge_d="4.0e-03", judge_db="1.18e+00"), "cell13t", 1, VDD).state == "upset"
    assert strike.classify(log(judge_d="4.0e-03", judge_db="1.18e+00"), "cell13t", 0, VDD).state == "held"
    # d still on its way back after the refresh; db holds the state
    assert strike.classify(log(judge_d="0.70", judge_db="1.19"), "cell13t", 0, VDD).state == "held"
    dice = dict(judge_x1="1.2", judge_x2="0.0", judge_x3="1.19", judge_x4="0.01")
    assert strike.classify(log(**dice), "dice12t", 1, VDD).state == "held"
    assert strike.classify(log(**dice), "dice12t", 0, VDD).state == "upset"


def test_missing_garbled_and_crashed_runs_fail():
    assert strike.classify(log(judge_d="1.19e+00"), "cell13t", 1, VDD).state == "failed"
    assert strike.classify(log(judge_d="1.1.9e+00", judge_db="0.0"), "cell13t", 1, VDD).state == "failed"
    assert strike.classify(log(judge_d="failed", judge_db="0.0"), "cell13t", 1, VDD).state == "failed"
    truncated = log(judge_d="1.19e+00", judge_db="2.1e-03").replace("strike run complete", "")
    assert strike.classify(truncated, "cell13t", 1, VDD).state == "failed"
    crashed = "doAnalyses: TRAN:  Timestep too small; time = 3.1e-08\n" + log(judge_d="1.2", judge_db="0")
    assert strike.classify(crashed, "cell13t", 1, VDD).state == "failed"
    split = log(judge_d="0.62", judge_db="0.61")
    assert strike.classify(split, "cell13t", 1, VDD).state == "failed"
    dice = log(judge_x1="1.2", judge_x2="1.2", judge_x3="1.19", judge_x4="0.01")
    assert strike.classify(dice, "dice12t", 1, VDD).state == "failed"


def test_truncated_waveform_fails(tmp_path):
    path = tmp_path / "judged.txt"
    path.write_text(" 0.0 1.2 0.0 0.0\n 1e-9 1.2 1e-9\n")
    with pytest.raises(strike.StrikeError):
        strike.read_waveforms(path, 2)
    path.write_text("")
    with pytest.raises(strike.StrikeError):
        strike.read_waveforms(path, 2)


def test_recovery_from_known_crossing():
    # d of a stored 1 dips at 10 ns and crosses 0.9 vdd at 12.45 ns; the refresh blip at 20 ns is ignored
    rows = [[time * 1e-9, level, time * 1e-9, 0.0] for time, level in
            ((0, 1.2), (10, 0.3), (11, 0.8), (12.5, 1.09), (13, 1.2), (20.5, 0.9), (21, 1.2))]
    assert strike.recovery_ns(rows, "cell13t", 1, VDD, 10e-9, 20e-9) == pytest.approx(2.448, abs=0.01)
    # still out at the refresh, so followed through it
    late = [[time * 1e-9, level, time * 1e-9, 0.0] for time, level in ((0, 1.2), (10, 0.3), (19, 0.9), (21, 1.2))]
    assert strike.recovery_ns(late, "cell13t", 1, VDD, 10e-9, 20e-9) == pytest.approx(10.2, abs=0.01)
    # a node beyond its rail counts as recovered
    rows = [[0, 1.2, 0, 0.0], [11e-9, 1.6, 11e-9, -0.3], [12e-9, 1.3, 12e-9, -0.1]]
    assert strike.recovery_ns(rows, "cell13t", 1, VDD, 10e-9, 20e-9) == 0


def test_strike_polarity_and_charge():
    line = strike.strike_source("istrike0", "xcell", strike.Strike("d", 45.0, True), 30e-9)
    fields = line.split()
    assert fields[1:3] == ["0", "xcell.d"]
    peak = float(fields[4])
    assert peak * (strike.FALL - strike.RISE) == pytest.approx(45e-15, rel=1e-4)
    falling = strike.strike_source("istrike1", "xcell", strike.Strike("d", 45.0, False), 30e-9).split()
    assert falling[1:3] == ["xcell.d", "0"]


def test_struck_nodes_follow_drain_types():
    assert strike.struck_nodes("cell13t", 0) == [("d", True), ("db", False), ("a2", False), ("x", False)]
    assert strike.struck_nodes("cell13t", 1) == [("d", False), ("db", True), ("a1", True)]
    assert len(strike.ordered_pairs("dice12t", 1)) == 12


def test_bisection_fails_when_ceiling_run_fails():
    def crashing(charge):
        if charge >= 500:
            raise strike.StrikeError("timestep too small")
        return "upset"

    with pytest.raises(strike.StrikeError):
        strike.bisect(crashing)
    with pytest.raises(strike.StrikeError):
        strike.bisect(lambda charge: "failed")
    with pytest.raises(strike.StrikeError):
        strike.bisect(lambda charge: "failed" if charge < 300 else "upset")


def test_bisection_finds_known_threshold():
    threshold = 37.3
    found = strike.bisect(lambda charge: "upset" if charge >= threshold else "held", iterations=9)
    assert threshold <= found <= threshold + 500 / 2 ** 9
    assert strike.bisect(lambda charge: "held") == 500


def test_worst_does_not_depend_on_order():
    first = {"stored 0, d then a2": 12.0, "stored 1, d then a1": 9.5}
    second = dict(reversed(list(first.items())))
    assert strike.lowest(first) == strike.lowest(second) == ("stored 1, d then a1", 9.5)
    slow = {"hold_0_d": 1.1, "hold_1_d": 3.0}
    assert strike.worst_recovery(slow) == strike.worst_recovery(dict(reversed(list(slow.items())))) == ("hold_1_d", 3.0)
    with pytest.raises(strike.StrikeError):
        strike.worst_recovery({"hold_0_d": math.nan})


def test_bench_fails_on_failed_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def fake_parallel(function, jobs, count):
        outcomes = [strike.Outcome("held", recovery_ns=1.0) for _ in jobs]
        outcomes[3] = strike.Outcome("failed", "no final value of d")
        return [(job[0], outcome) for job, outcome in zip(jobs, outcomes)]

    monkeypatch.setattr(strike, "in_parallel", fake_parallel)
    assert strike1.main() != 0
    assert "failed = 1" in capsys.readouterr().out
