import numpy as np
import pytest

import flip_level
from waveform import MeasureError


def test_flip_level_is_the_second_zero_of_the_holding_current():
    level = np.linspace(0, 1.2, 1201)
    # pushed up by the bitline at ground, held from 0.2 V, driven on from 0.7 V
    current = np.where(level < 0.2, -1e-5, np.where(level < 0.7, 5e-5, -2e-5))
    current[700] = 1e-5
    assert flip_level.flip_level(level, current) == pytest.approx(0.7 + 1e-3 / 3)


def test_flip_level_without_a_hold_or_a_flip_fails():
    level = np.linspace(0, 1.2, 1201)
    with pytest.raises(MeasureError, match="never pulls"):
        flip_level.flip_level(level, -np.ones_like(level))
    with pytest.raises(MeasureError, match="up to the rail"):
        flip_level.flip_level(level, np.where(level < 0.2, -1.0, 1.0))


def test_flip_deck_forces_each_node_of_a_cell_in_read(monkeypatch):
    for name, value in (("SEED", ""), ("PROCESS", "ss"), ("CAP", "wcs"), ("TEMP", "85"), ("VDD", "1.08")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    text = flip_level.deck("/cells.spice", 1.08)
    assert "cornerMOSlv.lib mos_ss" in text and "cornerCAP.lib cap_wcs" in text and ".temp 85" in text
    assert "vsense_d force_d xzero.d 0" in text and "vsense_db force_db xone.db 0" in text
    assert "dc vsweep 0 1.0800" in text
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    with pytest.raises(MeasureError):
        flip_level.deck("/cells.spice", 1.08)
