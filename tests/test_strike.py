import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import strike
import strike1

VDD = 1.2
TIMING = strike.Timing(interval=40e-6, tick_width=2.2e-9, rfa_on=0.26e-9, refresh_off=1.56e-9, rfp_on=0.27e-9,
                       rfp_off=1.56e-9, wl_on=0.28e-9, wl_off=10.1e-9)
PREPARED = strike.Prepared({0: TIMING, 1: TIMING}, {("cell13t", 0, False): {}, ("cell13t", 1, False): {}}, 0.0)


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
    assert strike.recovery_ns(rows, "cell13t", 1, VDD, 10e-9) == pytest.approx(2.448, abs=0.01)
    # still out at the refresh, so followed through it
    late = [[time * 1e-9, level, time * 1e-9, 0.0] for time, level in ((0, 1.2), (10, 0.3), (19, 0.9), (21, 1.2))]
    assert strike.recovery_ns(late, "cell13t", 1, VDD, 10e-9) == pytest.approx(10.2, abs=0.01)
    # back within 1 ns, so a later drift out of the band is not recovery time but a level at the refresh
    drift = [[time * 1e-9, level, time * 1e-9, 1.2] for time, level in
             ((0, 0.0), (10, 0.9), (11, 0.1), (11.5, 0.0), (20, 0.05), (60000, 0.13), (60002, 0.0))]
    assert strike.recovery_ns(drift, "cell13t", 0, VDD, 10e-9) == pytest.approx(0.975, abs=0.01)
    assert strike.off_rail_v(drift, "cell13t", 0, VDD, 60000e-9) == pytest.approx(0.13)
    # a short return into the band is not a recovery
    ringing = [[time * 1e-9, level, time * 1e-9, 1.2] for time, level in
               ((0, 0.0), (10, 0.9), (11, 0.1), (11.5, 0.2), (14, 0.12), (15, 0.0), (30, 0.0))]
    assert strike.recovery_ns(ringing, "cell13t", 0, VDD, 10e-9) == pytest.approx(4.0, abs=0.01)
    # a node beyond its rail counts as recovered
    rows = [[0, 1.2, 0, 0.0], [11e-9, 1.6, 11e-9, -0.3], [12e-9, 1.3, 12e-9, -0.1]]
    assert strike.recovery_ns(rows, "cell13t", 1, VDD, 10e-9) == 0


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
    monkeypatch.setattr(strike, "prepare", lambda environment, count: PREPARED)
    assert strike1.main() != 0
    assert "failed = 1" in capsys.readouterr().out


def test_access_window_is_apart_from_the_counted_sweeps(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = {}

    def fake_parallel(function, jobs, count):
        seen.setdefault("names", []).append([job[0] for job in jobs])
        outcomes = [strike.Outcome("upset") if index == 0 else strike.Outcome("held", recovery_ns=1.0)
                    for index, _ in enumerate(jobs)]
        return [(job[0], outcome) for job, outcome in zip(jobs, outcomes)]

    monkeypatch.setattr(strike, "in_parallel", fake_parallel)
    monkeypatch.setattr(strike, "prepare", lambda environment, count: PREPARED)
    assert strike1.main() == 0
    sweep_out = capsys.readouterr().out
    assert strike1.main(["access"]) == 0
    access_out = capsys.readouterr().out
    sweep_names, access_names = seen["names"]
    assert sweep_names and access_names
    assert not any(name.startswith("access") for name in sweep_names)
    assert all(name.startswith("access") for name in access_names)
    assert "upsets = 1" in sweep_out and "access_window_upsets" not in sweep_out
    assert "access_window_upsets = 1" in access_out and "\nupsets =" not in access_out
    assert strike1.main(["every"]) != 0


def test_tie_on_coarse_grid_is_split_by_fine_bisection():
    thresholds = {"stored 0, d then a2": 13.4, "stored 1, d then a1": 13.1}
    runs = {name: (lambda charge, threshold=threshold: "upset" if charge >= threshold else "held")
            for name, threshold in thresholds.items()}
    coarse = {name: strike.coarse_bracket(run) for name, run in runs.items()}
    assert coarse["stored 0, d then a2"] == coarse["stored 1, d then a1"] == (12.0, 14.0)
    for order in (runs, dict(reversed(list(runs.items())))):
        brackets, _ = strike.search({"cell13t": order})
        fine = brackets["cell13t"]
        for name, threshold in thresholds.items():
            low, high = fine[name]
            assert low < threshold <= high and high - low <= strike.FINE_FC + 1e-9
        assert fine["stored 0, d then a2"] != fine["stored 1, d then a1"]
        assert strike.lowest({name: high for name, (_, high) in fine.items()})[0] == "stored 1, d then a1"


def test_only_pairs_near_the_lowest_are_refined():
    calls = []

    def pair(threshold):
        def run(charge):
            calls.append((threshold, charge))
            return "upset" if charge >= threshold else "held"
        return run

    brackets, _ = strike.search({"dice12t": {"weak": pair(15.0), "strong": pair(90.0), "never": pair(900.0)}})
    assert brackets["dice12t"]["never"] == (500.0, 500.0)
    assert brackets["dice12t"]["strong"] == (64.0, 96.0)
    low, high = brackets["dice12t"]["weak"]
    assert low < 15.0 <= high and high - low <= 0.1 + 1e-9
    assert not any(90.0 > charge > 64.0 for threshold, charge in calls if threshold == 90.0)


def test_coarse_search_fails_on_failed_run():
    with pytest.raises(strike.StrikeError):
        strike.coarse_bracket(lambda charge: "failed" if charge < 20 else "upset")
    with pytest.raises(strike.StrikeError):
        strike.refine(lambda charge: "failed", (12.0, 14.0))


def test_pulse_timing_from_level_run():
    tick, rs, wl = strike.FIRST_TICK, strike.READ_TARGET + strike.TICK, strike.READ_TARGET + 2 * strike.TICK
    found = strike.parse_timing(log(rfp_rise=f"{rs + 0.3e-9:.6e}", rfp_fall=f"{rs + 1.5e-9:.6e}",
                                    wl_rise=f"{wl + 0.2e-9:.6e}", wl_fall=f"{wl + 10.1e-9:.6e}",
                                    rfa_rise=f"{tick + 0.25e-9:.6e}", rfa_fall=f"{tick + 1.4e-9:.6e}",
                                    rf_fall=f"{tick + 1.5e-9:.6e}", rfb_rise=f"{tick + 1.6e-9:.6e}"), 40e-6, 2.2e-9)
    assert found.rfa_on == pytest.approx(0.25e-9, abs=1e-14)
    assert found.refresh_off == pytest.approx(1.6e-9, abs=1e-14)
    assert found.rfp_off == pytest.approx(1.5e-9, abs=1e-14)
    assert found.wl_off == pytest.approx(10.1e-9, abs=1e-14)
    with pytest.raises(strike.StrikeError):
        strike.parse_timing(log(rfp_rise="1e-7"), 40e-6, 2.2e-9)


def raw(names, rows):
    lines = ["Title: levels", "Plotname: Transient Analysis (linearized)", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_levels_from_the_last_point(tmp_path):
    path = tmp_path / "levels.raw"
    names = ["time", "v(xcell.a1)", "v(bl)", "i(vdd)"]
    path.write_text(raw(names, [[0, 1.2, 1.2, 0], [20e-6, 1.1, 1.19, -1e-9], [40e-6, 0.97, 1.18, -2e-9]]))
    assert strike.read_levels(path, 40e-6) == {"xcell.a1": pytest.approx(0.97), "bl": pytest.approx(1.18)}
    with pytest.raises(strike.StrikeError):
        strike.read_levels(path, 80e-6)
    path.write_text(raw(names, [[0, 1.2, 1.2, 0], [40e-6, 0.97, 1.18, -2e-9]]).replace("9.700000e-01", "9.7.0e-01"))
    with pytest.raises(strike.StrikeError):
        strike.read_levels(path, 40e-6)


def test_start_levels_are_checked():
    levels = {"xcell.a1": 0.47, "xcell.d": 1.2}
    assert strike.start_mismatch(log(start_xcell_a1="0.4705", start_xcell_d="1.2"), "cell13t", levels) == ""
    assert "xcell.a1" in strike.start_mismatch(log(start_xcell_a1="1.1", start_xcell_d="1.2"), "cell13t", levels)
    assert strike.start_mismatch(log(start_xcell_d="1.2"), "cell13t", levels)


def test_mim_on_d_from_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    cell = ".subckt cell13t bl blb wl wlb rf rfb wcb vdd vss\nXM1 bl wl d vss sg13_lv_nmos w=0.2u l=0.13u\n{}.ends\n"
    other = ".subckt dice12t bl blb wl vdd vss\nXC1 x1 vss cap_cmim w=9u l=9u m=1\n.ends\n"
    path.write_text(other + cell.format(""))
    assert strike.mim_on_d(path) is None
    path.write_text(cell.format("XC1 d vss cap_cmim\n+ w=4.5u l=5e-6 m=1\n"))
    assert strike.mim_on_d(path) == (pytest.approx(4.5e-6), pytest.approx(5e-6), "vss")
    path.write_text(cell.format("XC1 d vss cap_cmim w=4.5x l=5u m=1\n"))
    with pytest.raises(strike.StrikeError):
        strike.mim_on_d(path)
    path.write_text(cell.format("XC1 d vss cap_cmim l=5u m=1\n"))
    with pytest.raises(strike.StrikeError):
        strike.mim_on_d(path)


def test_unsettled_run_is_extended_then_failed(monkeypatch, tmp_path):
    environment = {"header": tmp_path / "h", "netlist": tmp_path / "n", "vdd": VDD, "folder": tmp_path}
    levels = {"xcell.d": 0.0}
    answers = []

    def fake_deck(folder, text, name="strike"):
        (tmp_path / "judged.txt").write_text("0 0 0 1.2\n1e-8 0.1 1e-8 1.2\n")
        return log(start_xcell_d="0.0", **answers.pop(0)), 1.0

    monkeypatch.setattr(strike, "run_deck", fake_deck)
    schedule = strike.refresh_strike(TIMING, -10e-9)
    hit = [strike.Strike("d", 60.0, True)]
    answers[:] = [dict(judge_d="0.6", judge_db="1.19"), dict(judge_d="0.02", judge_db="1.19")]
    outcome = strike.simulate(tmp_path, "cell13t", 0, hit, schedule, levels, environment)
    assert outcome.state == "held" and "1 extension" in outcome.reason and outcome.cpu_seconds == 2.0
    answers[:] = [dict(judge_d="0.6", judge_db="1.19")] * (strike.EXTENSIONS + 1)
    assert strike.simulate(tmp_path, "cell13t", 0, hit, schedule, levels, environment).state == "failed"
    answers[:] = [dict(judge_d="0.02", judge_db="1.19")]
    assert strike.simulate(tmp_path, "cell13t", 0, hit, schedule, {"xcell.d": 0.3}, environment).state == "failed"


def test_extension_waits_for_the_next_refresh():
    schedule = strike.refresh_strike(TIMING, -10e-9)
    later = strike.extended(schedule, 2)
    assert later.judge == pytest.approx(schedule.judge + 2 * TIMING.interval)
    assert [on for on, _ in later.windows["tick"]] == pytest.approx([strike.LEAD, strike.LEAD + 40e-6,
                                                                     strike.LEAD + 80e-6])
    assert schedule.windows["tick"] == [(strike.LEAD, strike.LEAD + TIMING.tick_width)]
    dice = strike.extended(strike.dice_strike(), 1)
    assert dice.judge == pytest.approx(strike.BEFORE + strike.DICE_JUDGE + strike.DICE_EXTEND)
    assert "tick" not in dice.windows


def test_gate_area_and_equal_area_dice(tmp_path):
    path = tmp_path / "cells.spice"
    cell = (".subckt cell13t bl blb wl wlb rf rfb wcb vdd vss\n"
            "X0 bl wl d vss sg13_lv_nmos ad=0.1p w=0.2u l=0.13u\n"
            "X1 a1 rfb db vdd sg13_lv_pmos w=2u\n+ l=1u\n"
            "X2 d vss cap_cmim w=3u l=3u\n.ends\n")
    dice = (".subckt dice12t bl blb wl vdd vss\n"
            "XMP1 x1 x2 vdd vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 m=1\n"
            "XMN1 x1 x4 vss vss sg13_lv_nmos w=0.52u l=0.13u ng=1 m=2\n.ends\n")
    path.write_text(cell + dice)
    # the MIM capacitor is no gate; m counts
    assert strike.gate_area_um2(path, "cell13t") == pytest.approx(0.026 + 2.0)
    assert strike.gate_area_um2(path, "dice12t") == pytest.approx(0.35 * 0.13 + 2 * 0.52 * 0.13)
    scale = 2.026 / (0.35 * 0.13 + 2 * 0.52 * 0.13)
    lines = strike.equal_area_dice(path)
    assert lines[1].split()[:2] == [".subckt", "dice12t_area"]
    widths = [strike.spice_number(field[2:]) for line in lines for field in line.split() if field.startswith("w=")]
    assert widths == [pytest.approx(0.35e-6 * scale, rel=1e-3), pytest.approx(0.52e-6 * scale, rel=1e-3)]
    assert lines[-1] == ".ends"
    path.write_text(dice)
    with pytest.raises(strike.StrikeError):
        strike.gate_area_um2(path, "cell13t")
    path.write_text(".subckt cell13t a b\nX0 a b b b sg13_lv_nmos w=1u\n.ends\n")
    with pytest.raises(strike.StrikeError):
        strike.gate_area_um2(path, "cell13t")


def test_ratio_dice_keeps_total_width(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt dice12t bl blb wl vdd vss\n"
                    "XMP1 x1 x2 vdd vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 m=1\n"
                    "XMN1 x1 x4 vss vss sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1\n"
                    "XMA1 bl wl x1 vss sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1\n.ends\n")
    lines = strike.ratio_dice(path, 1.5)
    assert lines[1].split()[:2] == [".subckt", "dice12t_ratio150"]
    widths = [strike.spice_number(field[2:]) for line in lines for field in line.split() if field.startswith("w=")]
    assert sum(widths) == pytest.approx(1.39e-6, rel=1e-3)
    assert widths[0] == pytest.approx(1.5 * widths[1], rel=1e-3)
    assert widths[1] == pytest.approx(widths[2])
    assert all("l=0.13u" in line for line in lines if "sg13_lv" in line)
    assert strike.ratio_of(strike.ratio_name(0.4)) == pytest.approx(0.4)
    assert strike.CELLS["dice12t_ratio150"] is strike.CELLS["dice12t"]
    with pytest.raises(KeyError):
        strike.CELLS["cell12t"]
