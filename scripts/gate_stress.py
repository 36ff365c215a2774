"""Largest voltage between the gate of a MOS device and any of its other terminals."""

import numpy as np

from waveform import MeasureError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def mos_devices(text, cell):
    """(name, drain, gate, source, bulk) of every MOS device of one subcircuit of a netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    inside = False
    found = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
            continue
        if head == ".ends" and inside:
            inside = False
            continue
        if inside and head[0] in "xm" and len(words) > 5 and words[5] in MOS_MODELS:
            devices.append(tuple(words[:5]))
    if not found:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    if not devices:
        raise MeasureError(f"no MOS device in subcircuit {cell}")
    return devices


def subckt_ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise MeasureError(f"no subcircuit {cell} in the netlist")


def instance_nodes(text, cell, instance, ports, devices=None):
    """{local node: node of the run} of the devices of one instance; ports maps each port to the node
    that it meets."""
    names = subckt_ports(text, cell)
    missing = [port for port in names if port not in ports]
    if missing:
        raise MeasureError(f"ports {missing} of {instance} are not mapped")
    nodes = {}
    for _, *terminals in devices if devices is not None else mos_devices(text, cell):
        for node in terminals:
            nodes[node] = ports[node] if node in ports else f"{instance}.{node}"
    return nodes


def wave(data, node):
    if node == "0":
        return np.zeros_like(data["time"])
    try:
        return data[f"v({node})"]
    except KeyError:
        raise MeasureError(f"node {node} was not saved") from None


def stress(data, devices, nodes, inside):
    """{device: largest gate-to-terminal voltage over the samples in inside}."""
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples to judge gate stress on")
    results = {}
    for name, drain, gate, source, bulk in devices:
        gate_wave = wave(data, nodes[gate])[inside]
        largest = 0.0
        for terminal in (drain, source, bulk):
            if terminal == gate:
                continue
            difference = np.abs(gate_wave - wave(data, nodes[terminal])[inside])
            largest = max(largest, float(difference.max()))
        results[name] = largest
    return results


def refresh_devices(devices):
    """The devices whose gate is rf or rfb: M8 and M5 of the cell."""
    chosen = [device for device in devices if device[2] in ("rf", "rfb")]
    if len(chosen) != 2:
        raise MeasureError(f"{len(chosen)} devices on rf and rfb, 2 expected")
    return chosen


def saved_nodes(nodes):
    return sorted({node for node in nodes.values() if node != "0"})
