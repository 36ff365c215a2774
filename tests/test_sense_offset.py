import numpy as np
import pytest

import sense_offset
from waveform import MeasureError

VDD = 1.08


def staircase_dout(turn_step, glitch_step=None, level=None):
    time = np.arange(0, sense_offset.START + (sense_offset.STEPS + 1) * sense_offset.PERIOD, 50e-12)
    step = np.floor((time - sense_offset.START) / sense_offset.PERIOD)
    dout = np.where(step >= turn_step, VDD, 0.0)
    if glitch_step is not None:
        dout = np.where(step == glitch_step, VDD - dout, dout)
    if level is not None:
        dout = np.where(step == turn_step, level, dout)
    return time, dout


def test_offset_between_the_two_steps_around_the_turn():
    time, dout = staircase_dout(turn_step=26)
    found = sense_offset.decisions(time, dout, VDD)
    assert sense_offset.offset_mv(found) == pytest.approx(11.0)
    time, dout = staircase_dout(turn_step=5)
    assert sense_offset.offset_mv(sense_offset.decisions(time, dout, VDD)) == pytest.approx(-31.0)


def test_decision_that_turns_twice_fails():
    time, dout = staircase_dout(turn_step=20, glitch_step=30)
    with pytest.raises(MeasureError, match="turns 3 times"):
        sense_offset.offset_mv(sense_offset.decisions(time, dout, VDD))


def test_offset_outside_the_staircase_fails():
    time, dout = staircase_dout(turn_step=sense_offset.STEPS + 1)
    with pytest.raises(MeasureError, match="does not cover"):
        sense_offset.offset_mv(sense_offset.decisions(time, dout, VDD))


def test_mid_rail_dout_fails():
    time, dout = staircase_dout(turn_step=20, level=VDD / 2)
    with pytest.raises(MeasureError, match="dout is"):
        sense_offset.decisions(time, dout, VDD)
