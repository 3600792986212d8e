import numpy as np
import pytest

from ishvane import measure
from ishvane.startup_post import settle_clocks
from ishvane.timing import PERIOD


def record(cm_error_until, residue_error_until, clocks=60, vdd=1.8):
    time = np.linspace(0, clocks * PERIOD, clocks * 250 + 1)
    supply = np.clip(time / 1e-6, 0, 1) * vdd
    vcm = supply / 2
    cm = vcm + np.where(time < cm_error_until, 0.2, 0.01)
    residue = np.where(time < residue_error_until, 0.8, 0.3)
    return time, supply, vcm, [(cm + residue / 2, cm - residue / 2)], vdd


def test_counts_from_ninety_percent_supply():
    ready = 0.9e-6
    clocks = settle_clocks(*record(ready + 10.2 * PERIOD, 0))
    assert clocks == 11


def test_latest_of_common_mode_and_residue_counts():
    early, late = 0.9e-6 + 5.2 * PERIOD, 0.9e-6 + 12.2 * PERIOD
    assert settle_clocks(*record(early, late)) == 13
    assert settle_clocks(*record(late, early)) == 13


def test_not_settled_at_the_end_fails():
    with pytest.raises(measure.MeasureError, match="not settled"):
        settle_clocks(*record(1.0, 0))


def test_settled_from_the_first_held_instant():
    assert settle_clocks(*record(0, 0)) <= 1
