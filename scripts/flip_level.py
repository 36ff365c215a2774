"""Static flip levels of d and db of the cell under read conditions, set against the read-disturb rises."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import refresh  # noqa: E402
from waveform import MeasureError  # noqa: E402

STEP = 1e-3


def models():
    """Model lines of the corner that signoff names to a post script; a deck bench leaves no header file."""
    if os.environ.get("SIGNOFF_SEED"):
        raise MeasureError("the flip levels are nominal and take no mismatch sample")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    return [f".lib {folder}/cornerMOSlv.lib mos_{os.environ['SIGNOFF_PROCESS']}",
            f".lib {folder}/cornerCAP.lib cap_{os.environ['SIGNOFF_CAP']}",
            f".temp {os.environ['SIGNOFF_TEMP']}",
            f".param vdd={os.environ['SIGNOFF_VDD']}"]


def deck(netlist, vdd):
    """Two cells with the wordline on and both bitlines at vdd, as in a read: one holding 0 with d forced and
    one holding 1 with db forced, both from one swept source."""
    lines = ["* flip levels of cell13t under read conditions"] + models() + [
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "vsweep sweep 0 0",

        "* ports bl blb wl wlb rf rfb wcb vdd vss",
        "xzero vdd vdd vdd 0 0 vdd vdd vdd 0 cell13t",
        "xone vdd vdd vdd 0 0 vdd vdd vdd 0 cell13t",

        "* forced nodes, each current taken by a zero source in series",
        "eforce_d force_d 0 sweep 0 1",
        "vsense_d force_d xzero.d 0",
        "eforce_db force_db 0 sweep 0 1",
        "vsense_db force_db xone.db 0",

        ".control",
        f"dc vsweep 0 {vdd:.4f} {STEP:g}",
        "set wr_singlescale",
        "wrdata flip.txt i(vsense_d) i(vsense_db)",
        "echo flip complete",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


def flip_level(level, current):
    """The level, above the stable one, at which the holding current turns from sinking to sourcing.

    current is what the source feeds into the forced node. It is positive while the cell pulls the node
    back towards ground and turns negative where the cell drives it on to the other rail.
    """
    holding = np.nonzero(current > 0)[0]
    if holding.size == 0:
        raise MeasureError("the cell never pulls the node back under read conditions")
    after = np.nonzero(current[holding[0]:] <= 0)[0]
    if after.size == 0:
        raise MeasureError("the cell holds the node up to the rail")
    index = holding[0] + after[0]
    share = current[index - 1] / (current[index - 1] - current[index])
    return float(level[index - 1] + share * (level[index] - level[index - 1]))


def flip_levels(folder, netlist, vdd):
    """{flip_d_v, flip_db_v} and the CPU seconds of the run."""
    folder = Path(folder) / "flip"
    (folder / "flip.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        refresh.run(folder, "flip", deck(netlist, vdd))
    except refresh.SimulationError as error:
        raise MeasureError(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = np.loadtxt(folder / "flip.txt", ndmin=2)
    if table.shape[1] != 3 or abs(table[-1, 0] - vdd) > STEP:
        raise MeasureError(f"{folder}/flip.txt does not hold the sweep to vdd")
    levels = {"flip_d_v": flip_level(table[:, 0], table[:, 1]), "flip_db_v": flip_level(table[:, 0], table[:, 2])}
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return levels, seconds
