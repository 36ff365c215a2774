import numpy as np
import pytest

from gate_stress import instance_nodes, mos_devices, refresh_devices, stress
from waveform import MeasureError

NETLIST = """\
.subckt pair a b g vdd vss
XM1 a g mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 b g
+ mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XC1 a b cap_cmim w=1u l=1u m=1
.ends
.subckt cell bl wl rf rfb vdd vss
X0 bl wl d vss sg13_lv_nmos w=0.2u l=0.13u
X1 a1 rfb db vdd sg13_lv_pmos w=0.15u l=0.5u
X5 a2 rf db vss sg13_lv_nmos w=0.15u l=0.5u
Cw0 a1 rf 1f
.ends cell
"""

PORTS = {"a": "top.a", "b": "top.b", "g": "top.g", "vdd": "vdd", "vss": "0"}


def waves(gate, a, b, middle):
    time = np.linspace(0, 1e-9, 5)
    return {"time": time, "v(top.g)": np.array(gate, dtype=float), "v(top.a)": np.array(a, dtype=float),
            "v(top.b)": np.array(b, dtype=float), "v(x.mid)": np.array(middle, dtype=float),
            "v(vdd)": np.full(5, 1.2)}


def judge(data):
    devices = mos_devices(NETLIST, "pair")
    nodes = instance_nodes(NETLIST, "pair", "x", PORTS)
    return stress(data, devices, nodes, np.ones(5, dtype=bool))


def test_devices_and_continuation_lines():
    assert mos_devices(NETLIST, "pair") == [("XM1", "a", "g", "mid", "vss"), ("XM2", "b", "g", "mid", "vdd")]


def test_known_stress():
    # the gate rises to 1.7 V over a at 0; the pmos body stays at 1.2 V
    data = waves([0, 1.0, 1.7, 1.0, 0], [0] * 5, [1.2] * 5, [0.6] * 5)
    result = judge(data)
    assert result["XM1"] == pytest.approx(1.7)
    assert result["XM2"] == pytest.approx(1.2)


def test_negative_gate_against_the_body():
    # a gate at -0.5 V under a pmos body at 1.2 V is 1.7 V of stress, whatever the sign
    data = waves([0, -0.5, 0, 0, 0], [0] * 5, [0] * 5, [0] * 5)
    assert judge(data)["XM2"] == pytest.approx(1.7)


def test_worst_in_both_orders():
    # the larger stress moves from one device to the other when the drains swap their levels
    first = judge(waves([0.6] * 5, [-0.9] * 5, [0.6] * 5, [0.6] * 5))
    second = judge(waves([0.6] * 5, [0.6] * 5, [2.1] * 5, [0.6] * 5))
    assert first["XM1"] > first["XM2"]
    assert second["XM2"] > second["XM1"]


def test_refresh_devices_by_gate():
    assert [device[0] for device in refresh_devices(mos_devices(NETLIST, "cell"))] == ["X1", "X5"]


def test_missing_node_fails():
    data = waves([0] * 5, [0] * 5, [0] * 5, [0] * 5)
    del data["v(x.mid)"]
    with pytest.raises(MeasureError, match="not saved"):
        judge(data)


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        mos_devices(NETLIST, "absent")


def test_unmapped_port_fails():
    with pytest.raises(MeasureError, match="not mapped"):
        instance_nodes(NETLIST, "pair", "x", {"a": "top.a"})


def test_empty_window_fails():
    data = waves([0] * 5, [0] * 5, [0] * 5, [0] * 5)
    with pytest.raises(MeasureError, match="no samples"):
        stress(data, mos_devices(NETLIST, "pair"), instance_nodes(NETLIST, "pair", "x", PORTS),
               np.zeros(5, dtype=bool))
