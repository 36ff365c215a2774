import numpy as np
import pytest

import refresh

VDD = 1.2


def ticks_wave(starts, width=3e-9, current=-5e-9):
    time = np.arange(0, 200e-6, 0.5e-9)
    tick = np.zeros_like(time)
    for start in starts:
        tick = np.where((time >= start) & (time < start + width), VDD, tick)
    return {"time": time, "v(tick)": tick, "i(vdd)": np.full_like(time, current)}


def test_timer_interval_leaves_out_the_first():
    data = ticks_wave([15e-6, 35e-6, 65e-6, 95e-6])
    found = refresh.timer_figures(data, VDD)
    assert found["interval"] == pytest.approx(30e-6, rel=1e-3)
    assert found["width"] == pytest.approx(3e-9, abs=1e-9)
    assert found["current"] == pytest.approx(5e-9)


def test_timer_with_too_few_ticks_fails():
    with pytest.raises(refresh.SimulationError):
        refresh.timer_figures(ticks_wave([15e-6, 35e-6, 65e-6]), VDD)


def test_device_size_read_from_a_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nXM10 a b b b sg13_lv_pmos w=9u l=9u\n.ends\n"
                       ".subckt cell13t d a1 vdd\nXM10 d a1 vdd vdd sg13_lv_pmos w=2.0u l=1.0u ng=1 m=1\n.ends\n")
    assert refresh.device_size(netlist, "cell13t", "M10") == ("2.0u", "1.0u")
    with pytest.raises(refresh.SimulationError):
        refresh.device_size(netlist, "cell13t", "M11")


def test_timer_ignores_crossings_during_the_ramp():
    data = ticks_wave([15e-6, 35e-6, 65e-6, 95e-6])
    glitch = (data["time"] > 4.9e-6) & (data["time"] < 5.3e-6) & ((data["time"] % 60e-9) < 15e-9)
    data["v(tick)"] = np.where(glitch, VDD, data["v(tick)"])
    assert refresh.timer_figures(data, VDD)["interval"] < 1e-6
    found = refresh.timer_figures(data, VDD, start=10.5e-6)
    assert found["interval"] == pytest.approx(30e-6, rel=1e-3)


def test_device_size_found_by_nets_in_an_extracted_cell(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell13t bl d a1 a2 n9 vdd vss\n"
                       "X7 a2 rf db vss sg13_lv_nmos ad=56f w=0.15u l=0.5u\n"
                       "X4 d a2 n9 vss sg13_lv_nmos ad=0.1p w=0.3u l=0.18u\n"
                       "X2 d a1 vdd vdd sg13_lv_pmos w=2u l=1u\n.ends\n")
    assert refresh.device_size(netlist, "cell13t", "M11") == ("0.3u", "0.18u")
    assert refresh.device_size(netlist, "cell13t", "M10") == ("2u", "1u")
