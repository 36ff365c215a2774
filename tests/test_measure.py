from pathlib import Path

import numpy as np
import pytest

import measure_macro as macro
from spiceraw import RawError, read_raw
from waveform import MeasureError, crossings, first_crossing, worst

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


# raw files

def test_raw_reads_all_points():
    data = read_raw(CASES / "short.raw")
    assert list(data) == ["time", "v(a)", "i(vvdd)"]
    assert data["v(a)"][2] == pytest.approx(0.8)
    assert data["i(vvdd)"][3] == pytest.approx(-4e-6)


def test_raw_truncated_fails(tmp_path):
    text = (CASES / "short.raw").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(RawError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


def test_raw_garbled_line_fails(tmp_path):
    text = (CASES / "short.raw").read_text().replace("8.000000000000000e-01", "8.0000e-01 junk")
    (tmp_path / "garbled.raw").write_text(text)
    with pytest.raises(RawError, match="garbled"):
        read_raw(tmp_path / "garbled.raw")


def test_raw_bad_number_fails(tmp_path):
    text = (CASES / "short.raw").read_text().replace("4.000000000000000e-01", "4.0x0e-01")
    (tmp_path / "number.raw").write_text(text)
    with pytest.raises(RawError):
        read_raw(tmp_path / "number.raw")


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")


# crossings

def ramp_wave():
    time = np.linspace(0, 10e-9, 1001)
    value = np.interp(time, [0, 2e-9, 3e-9, 6e-9, 8e-9], [0, 0, VDD, VDD, 0])
    return time, value


def test_crossings_known_times():
    time, value = ramp_wave()
    assert crossings(time, value, VDD / 2, "rise") == pytest.approx([2.5e-9], abs=1e-12)
    assert crossings(time, value, VDD / 2, "fall") == pytest.approx([7e-9], abs=1e-12)
    assert crossings(time, value, 0.3 * VDD, "rise") == pytest.approx([2.3e-9], abs=1e-12)


def test_first_crossing_window_without_edge_fails():
    time, value = ramp_wave()
    with pytest.raises(MeasureError):
        first_crossing(time, value, VDD / 2, "rise", start=3e-9, stop=10e-9)


def test_worst_same_in_both_orders():
    forward = {"a": 1.0, "b": 3.0, "c": 2.0}
    backward = dict(reversed(list(forward.items())))
    assert worst(forward) == worst(backward) == ("b", 3.0)
    assert worst(forward, "min") == worst(backward, "min") == ("a", 1.0)


# macro measures on synthetic benches

def synthetic_reads(schedule, delays, drop=None):
    """dout waveforms that switch to each read's data a given delay after the wordline clock edge."""
    time = np.arange(0, macro.start_of(len(schedule)) + 1e-9, 10e-12)
    data = {"time": time}
    clock = np.where((time % macro.TICK) < macro.TICK / 2, VDD, 0.0)
    clock = np.where(time < macro.FIRST_START, 0.0, np.roll(clock, 0))
    data["v(clk)"] = clock
    for position in range(macro.BITS):
        level = np.zeros_like(time)
        current = macro.bit(macro.initial_dout(schedule), position)
        edges = []
        for index, access in enumerate(schedule):
            if access.write:
                continue
            moment = macro.start_of(index) + 2 * macro.TICK + delays[index]
            target = macro.bit(access.data, position)
            if drop == (index, position):
                target = current
            edges.append((moment, target))
            current = target
        state = macro.bit(macro.initial_dout(schedule), position)
        level[:] = state
        for moment, target in edges:
            ramp = np.clip((time - moment) / 100e-12 + 0.5, 0, 1)
            level = np.where(time >= moment - 50e-12, state + (target - state) * ramp, level)
            state = target
        data[f"v(dout{position})"] = level * VDD
    return data


def test_access_time_found_exactly():
    schedule = macro.SCHEDULES["access"]
    delays = {index: 3e-9 for index in range(len(schedule))}
    delays[4] = 6e-9
    times = macro.access_times(synthetic_reads(schedule, delays), schedule, VDD)
    assert sorted(times) == ["read 3 word 15", "read 4 word 14", "read 5 word 15"]
    assert times["read 4 word 14"] == pytest.approx(6e-9, abs=20e-12)
    assert times["read 3 word 15"] == pytest.approx(3e-9, abs=20e-12)
    assert worst(times)[1] == pytest.approx(6e-9, abs=20e-12)


def test_access_without_dout_edge_fails():
    schedule = macro.SCHEDULES["access"]
    delays = {index: 3e-9 for index in range(len(schedule))}
    data = synthetic_reads(schedule, delays, drop=(4, 7))
    with pytest.raises(MeasureError):
        macro.access_times(data, schedule, VDD)


def test_read_errors_count_wrong_bits():
    schedule = macro.SCHEDULES["rw"]
    delays = {index: 3e-9 for index in range(len(schedule))}
    errors, _ = macro.read_results(synthetic_reads(schedule, delays), schedule, VDD)
    assert errors == 0
    errors, _ = macro.read_results(synthetic_reads(schedule, delays, drop=(3, 5)), schedule, VDD)
    assert errors == 1


def test_overlap_of_precharge_and_write():
    time = np.linspace(0, 10e-9, 1001)
    data = {"time": time,
            "pre_n": np.where((time > 2e-9) & (time < 6e-9), VDD, 0.0),
            "wen": np.where((time > 3e-9) & (time < 5e-9), VDD, 0.0)}
    assert macro.overlap_time(data, VDD) == pytest.approx(0.0, abs=1e-11)
    data["wen"] = np.where((time > 5e-9) & (time < 7e-9), VDD, 0.0)
    assert macro.overlap_time(data, VDD) == pytest.approx(1e-9, abs=2e-11)


def test_average_current_of_a_step():
    time = np.linspace(0, 4e-9, 401)
    data = {"time": time, "ivdd": np.where(time < 2e-9, -1e-6, -3e-6)}
    assert macro.average_current(data, "ivdd", 0, 4e-9) == pytest.approx(-2e-6, rel=0.01)
    assert macro.average_current(data, "ivdd", 2.5e-9, 4e-9) == pytest.approx(-3e-6, rel=0.001)


def test_wordline_pulses_counted():
    time = np.linspace(0, 100e-9, 10001)
    pulse = np.where((time % 40e-9 > 10e-9) & (time % 40e-9 < 20e-9), VDD, 0.0)
    data = {"time": time, "wl15": pulse, "wl14": np.zeros_like(time), "wlb15": VDD - pulse}
    assert macro.wordline_pulses(data, VDD) == 3


def test_rw_frozen_critical_bit_fails_in_every_read():
    schedule = macro.SCHEDULES["rw"]
    delays = {index: 3e-9 for index in range(len(schedule))}
    reads = [index for index, access in enumerate(schedule) if not access.write]
    assert len(reads) == 4
    for index in reads:
        data = synthetic_reads(schedule, delays, drop=(index, macro.BITS - 1))
        errors, _ = macro.read_results(data, schedule, VDD)
        assert errors == 1, f"a frozen dout15 in read {index} went unseen"


def test_every_read_moves_every_bit():
    for bench in ("rw", "access", "power"):
        schedule = macro.SCHEDULES[bench]
        previous = macro.initial_dout(schedule)
        for access in schedule:
            if not access.write:
                assert access.data == previous ^ 0xFFFF, bench
                previous = access.data


def test_every_write_flips_its_word():
    for bench, schedule in macro.SCHEDULES.items():
        held = macro.initial_words(schedule)
        for access in schedule:
            if access.write:
                assert access.data == held[access.word] ^ 0xFFFF, bench
                held[access.word] = access.data


def test_schedule_without_read_fails():
    with pytest.raises(MeasureError):
        macro.initial_dout([macro.Access(True, 15, macro.CHECKER)])


def binary_raw(path, names, rows):
    header = ["Title: binary case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode("ascii") + body)


def test_binary_raw_reads_all_points(tmp_path):
    binary_raw(tmp_path / "case.raw", ["time", "v(a)"], [[0.0, 0.1], [1e-9, 0.7], [2e-9, -0.3]])
    data = read_raw(tmp_path / "case.raw")
    assert list(data) == ["time", "v(a)"]
    assert data["v(a)"][1] == pytest.approx(0.7)
    assert data["time"][2] == pytest.approx(2e-9)


def test_binary_raw_truncated_fails(tmp_path):
    binary_raw(tmp_path / "case.raw", ["time", "v(a)"], [[0.0, 0.1], [1e-9, 0.7], [2e-9, -0.3]])
    content = (tmp_path / "case.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(content[:-5])
    with pytest.raises(RawError, match="truncated"):
        read_raw(tmp_path / "cut.raw")
