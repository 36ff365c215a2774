"""Input offset of the sense amplifier from a staircase of bitline differences, one decision a step."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spiceraw import RawError, read_raw  # noqa: E402
from waveform import MeasureError, value_at  # noqa: E402

# staircase of the bench: one step a period, se high in the second half of each
FIRST_MV = -40.0
STEP_MV = 2.0
STEPS = 41
PERIOD = 10e-9
START = 5e-9


def step_difference(step):
    return FIRST_MV + STEP_MV * step


def decisions(time, dout, vdd):
    """dout at the end of each step, as 0 or 1; a mid-rail level is an error."""
    found = []
    for step in range(STEPS):
        level = value_at(time, dout, START + (step + 1) * PERIOD - 0.2e-9)
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError(f"dout is {level:.3f} V at step {step}")
        found.append(int(level > vdd / 2))
    return found


def offset_mv(found):
    """Difference bl - blb at which the decision turns from 0 to 1, between the two steps around it."""
    if found[0] != 0 or found[-1] != 1:
        raise MeasureError("the staircase does not cover the offset")
    turns = [step for step in range(1, len(found)) if found[step] != found[step - 1]]
    if len(turns) != 1:
        raise MeasureError(f"the decision turns {len(turns)} times")
    return (step_difference(turns[0] - 1) + step_difference(turns[0])) / 2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        data = read_raw(folder / "sense.raw")
        found = decisions(data["time"], data["v(dout)"], vdd)
        print(f"offset_mv = {offset_mv(found):.2f}")
    except (RawError, MeasureError, KeyError) as error:
        print(f"sense_offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
