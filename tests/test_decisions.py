import numpy as np
import pytest

from ishvane import measure
from ishvane.timing import DECISION_READ, PERIOD, STROBE


def ideal(x, a1_before, a1, a2):
    return measure.decide(np.asarray(x), np.asarray(a1_before)), measure.decide(np.asarray(a1), np.asarray(a2))


def test_right_decisions_count_nothing():
    x, a1_before, a1, a2 = [0.2, -0.2, 0.2, 0.1], [0.1, -0.1, -0.3, 0.2], [0.3, -0.2, 0.1, -0.1], [0.2, -0.3, -0.2, -0.2]
    t1, t2 = ideal(x, a1_before, a1, a2)
    assert list(t1) == [1, -1, 0, 1]
    assert list(t2) == [1, -1, 0, -1]
    assert measure.wrong_decisions(x, a1_before, a1, a2, t1, t2) == (0, 8)


def test_each_wrong_clock_counts_once():
    x, a1_before, a1, a2 = [0.2, 0.2, -0.2], [0.1, 0.1, -0.1], [0.2, 0.2, -0.2], [0.1, 0.1, -0.1]
    t1 = [0, 1, -1]
    t2 = [0, -1, -1]
    assert measure.wrong_decisions(x, a1_before, a1, a2, t1, t2) == (2, 6)


def test_inputs_under_the_threshold_are_not_judged():
    x, a1_before, a1, a2 = [0.04, 0.2], [0.2, -0.04], [0.2, 0.2], [0.2, 0.2]
    assert measure.wrong_decisions(x, a1_before, a1, a2, [-1, 1], [1, 1]) == (0, 2)
    assert measure.wrong_decisions(x, a1_before, a1, a2, [-1, 1], [1, 1], threshold=0.01) == (2, 4)


def test_both_selects_high_is_always_wrong():
    assert measure.wrong_decisions([0.0], [0.0], [0.0], [0.0], [np.nan], [0]) == (1, 0)


def test_unequal_records_fail():
    with pytest.raises(measure.MeasureError, match="unequal"):
        measure.wrong_decisions([0.1, 0.2], [0.1], [0.1], [0.1], [1], [1])


def record(clocks, t1_plus_high=True, vdd=1.8):
    time = np.linspace(0, clocks * PERIOD, clocks * 200 + 1)
    waves = {
        "inp": 0.9 + 0.1 + 0 * time, "inn": 0.9 - 0.1 + 0 * time,
        "xmod.a1p": 0.9 + 0.1 + 0 * time, "xmod.a1n": 0.9 - 0.1 + 0 * time,
        "xmod.a2p": 0.9 - 0.1 + 0 * time, "xmod.a2n": 0.9 + 0.1 + 0 * time,
        "xmod.t1p": (vdd if t1_plus_high else 0) + 0 * time, "xmod.t1n": 0 * time,
        "xmod.t2p": 0 * time, "xmod.t2n": 0 * time,
    }
    return time, lambda name: waves[name]


def test_record_reads_strobes_and_decisions():
    time, node = record(10)
    columns = measure.decision_record(time, node, 1, 8, 1.8)
    assert measure.wrong_decisions(*columns) == (0, 16)
    time, node = record(10, t1_plus_high=False)
    assert measure.wrong_decisions(*measure.decision_record(time, node, 1, 8, 1.8)) == (8, 16)


def test_select_between_levels_fails():
    time, node = record(10)
    halfway = lambda name: 0.9 + 0 * time if name == "xmod.t2n" else node(name)
    with pytest.raises(measure.MeasureError, match="between logic levels"):
        measure.decision_record(time, halfway, 1, 8, 1.8)


def test_decision_read_inside_its_phase():
    assert STROBE["s1"] < DECISION_READ["t1"] < 30.5e-9
    assert STROBE["s2"] < 46.5e-9 < DECISION_READ["t2"] < 61.5e-9


# overrange guards at 0.54 V differential

def test_guard_shifts_where_polarity_gives_nothing():
    # a1 held above the guard with x negative: dec() is 0 and the guard shifts +1
    x, a1_before, a1, a2 = [-0.2, 0.2], [0.6, -0.6], [0.1, 0.1], [0.1, 0.1]
    assert measure.wrong_decisions(x, a1_before, a1, a2, [1, -1], [1, 1]) == (0, 4)
    assert measure.wrong_decisions(x, a1_before, a1, a2, [0, 0], [1, 1]) == (2, 4)
    assert measure.wrong_decisions(x, a1_before, a1, a2, [-1, 1], [1, 1]) == (2, 4)


def test_a2_guard_is_suppressed_by_the_opposite_a1_guard():
    # a2 above its guard with a1 negative: +1, but 0 once a1 is beyond its own guard
    x, a1_before = [0.2, 0.2, 0.2, 0.2], [0.2, 0.2, 0.2, 0.2]
    a1, a2 = [-0.2, -0.6, 0.2, 0.6], [0.6, 0.6, -0.6, -0.6]
    assert measure.wrong_decisions(x, a1_before, a1, a2, [1] * 4, [1, 0, -1, 0]) == (0, 8)
    assert measure.wrong_decisions(x, a1_before, a1, a2, [1] * 4, [1, 1, -1, -1]) == (2, 8)


def test_guard_decisions_near_the_threshold_are_not_judged():
    x, a1_before, a1, a2 = [-0.2, -0.2], [0.52, 0.57], [0.1, -0.55], [0.1, 0.6]
    assert measure.wrong_decisions(x, a1_before, a1, a2, [1, 0], [1, 0]) == (0, 1)
    assert measure.guarded([0.5, 0.6, -0.6, 0.0], 0.54, 0.05)[1:].tolist() == [1, -1, 0]
    assert np.isnan(measure.guarded([0.5], 0.54, 0.05)[0])
