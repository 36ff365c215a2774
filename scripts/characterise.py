"""Threshold, on and off current of sg13_lv devices at W = 1 um against length."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spiceraw import read_raw  # noqa: E402

LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0]
CORNERS = [("ss", -40, 1.08), ("tt", 25, 1.2), ("ff", 85, 1.32)]
WIDTH = 1.0
LINEAR_VDS = 0.05

# constant-current threshold at 100 nA x W/L in the linear region
THRESHOLD_CURRENT = 100e-9


def deck(process, temp, vdd, folder):
    lib = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    lines = [f"device characterisation {process} {temp} {vdd}",
             f".lib {lib} mos_{process}",
             f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             f"vlin lin 0 {LINEAR_VDS}",
             f"vplin plin 0 {vdd - LINEAR_VDS}",
             "vg gn 0 0",
             f"eg gp 0 vdd gn 1"]
    for index, length in enumerate(LENGTHS):
        for kind, drain in (("lin", "lin"), ("sat", "vdd")):
            lines.append(f"vn{kind}{index} {drain} dn{kind}{index} 0")
            lines.append(f"xn{kind}{index} dn{kind}{index} gn 0 0 sg13_lv_nmos w={WIDTH}u l={length}u ng=1 m=1")
        for kind, drain in (("lin", "plin"), ("sat", "0")):
            lines.append(f"vp{kind}{index} dp{kind}{index} {drain} 0")
            lines.append(f"xp{kind}{index} dp{kind}{index} gp vdd vdd sg13_lv_pmos w={WIDTH}u l={length}u ng=1 m=1")
    lines += [".control",
              "set num_threads=1",
              "set filetype=ascii",
              f"dc vg 0 {vdd} 0.005",
              "write dc.raw all",
              ".endc",
              ".end"]
    path = folder / "dc.sp"
    path.write_text("\n".join(lines) + "\n")
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(f"osdi '{osdi}/psp103.osdi'\nset num_threads=1\n")
    return path


def threshold(gate, current, length):
    target = THRESHOLD_CURRENT * WIDTH / length
    above = np.nonzero(current >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise RuntimeError(f"no threshold crossing at L = {length} um")
    index = above[0]
    return float(np.interp(np.log(target), np.log(current[index - 1:index + 1]), gate[index - 1:index + 1]))


def characterise(out):
    rows = []
    for process, temp, vdd in CORNERS:
        folder = out / f"{process}_{temp}"
        folder.mkdir(parents=True, exist_ok=True)
        path = deck(process, temp, vdd, folder)
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed at {process}: {run.stderr[-400:]}")
        data = read_raw(folder / "dc.raw")
        gate = data["v(v-sweep)"] if "v(v-sweep)" in data else data["v-sweep"]
        for index, length in enumerate(LENGTHS):
            for device in ("n", "p"):
                lin = np.abs(data[f"i(v{device}lin{index})"])
                sat = np.abs(data[f"i(v{device}sat{index})"])
                rows.append({"process": process, "temp": temp, "vdd": vdd, "device": device,
                             "length": length, "vth": threshold(gate, lin, length),
                             "ion": float(sat[-1]), "ioff": float(sat[0])})
    return rows


def write_table(rows, path):
    lines = ["Device characterisation",
             "=======================",
             "",
             "sg13_lv devices at W = 1 um, from `make characterise` (scripts/characterise.py, ngspice DC).",
             "The threshold is the gate voltage at 100 nA x W/L with |Vds| = 50 mV. The on current is at",
             "|Vgs| = |Vds| = vdd and the off current at Vgs = 0, |Vds| = vdd.",
             ""]
    for process, temp, vdd in CORNERS:
        title = f"{process}, {temp} C, {vdd} V"
        lines += [title, "-" * len(title), "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - L (um)", "     - NMOS Vth (V)", "     - NMOS Ion (uA)", "     - NMOS Ioff (nA)",
                  "     - PMOS Vth (V)", "     - PMOS Ion (uA)", "     - PMOS Ioff (nA)"]
        for length in LENGTHS:
            pick = {row["device"]: row for row in rows
                    if row["process"] == process and row["length"] == length}
            lines.append(f"   * - {length:g}")
            for device in ("n", "p"):
                row = pick[device]
                lines += [f"     - {row['vth']:.3f}", f"     - {row['ion'] * 1e6:.1f}",
                          f"     - {row['ioff'] * 1e9:.4g}"]
        lines.append("")
    lines += [".. image:: device_vth.png", ""]
    path.write_text("\n".join(lines))


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for process, temp, vdd in CORNERS:
        for device, style in (("n", "-"), ("p", "--")):
            pick = [row for row in rows if row["process"] == process and row["device"] == device]
            axis.plot([row["length"] for row in pick], [row["vth"] for row in pick], style, marker="o",
                      markersize=3, label=f"{device}MOS {process} {temp} C")
    axis.set_xscale("log")
    axis.set_xticks(LENGTHS, [f"{length:g}" for length in LENGTHS], fontsize=7)
    axis.minorticks_off()
    axis.set_xlabel("channel length (um)")
    axis.set_ylabel("|Vth| (V)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)


def main():
    root = Path(__file__).resolve().parent.parent
    rows = characterise(root / "build" / "characterise")
    write_table(rows, root / "doc" / "device_characterisation.rst")
    plot(rows, root / "doc" / "device_vth.png")
    for row in rows:
        print(f"{row['process']} {row['device']} L={row['length']:g} vth={row['vth']:.3f} "
              f"ion={row['ion'] * 1e6:.1f}u ioff={row['ioff'] * 1e9:.4g}n")


if __name__ == "__main__":
    main()
