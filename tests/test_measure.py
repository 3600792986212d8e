import numpy as np
import pytest

from ishvane import difference, measure
from ishvane.timing import PERIOD


def sine(count, amplitude=0.891, cycles_per_clock=250e3 * PERIOD, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles_per_clock * np.arange(count) + phase)


def test_sinc3_dc_gain_and_settling():
    step = np.ones(200)
    filtered = measure.sinc3(step)
    assert filtered[measure.SINC3_SETTLE] == pytest.approx(1.0)
    assert filtered[measure.SINC3_SETTLE - 1] < 1.0
    assert np.allclose(filtered[measure.SINC3_SETTLE:], 1.0)


def test_sinc3_band_edge_gain():
    # 250 kHz at 16 MS/s sits on the first null pair's shoulder: |H| = 0.258
    x = np.cos(2 * np.pi * 250e3 * PERIOD * np.arange(2000))
    filtered = measure.sinc3(x)[200:]
    assert np.max(np.abs(filtered)) == pytest.approx(0.258, abs=0.003)


def test_match_of_ideal_modulator_is_small_only_when_aligned():
    x = sine(320)
    y, _, _ = difference.run(x)
    assert measure.match_error_pct(y, x) < 0.1
    assert measure.match_error_pct(y[1:], x[:-1]) > 1.5
    assert measure.match_error_pct(np.roll(y, 1), x) > 1.5


def test_match_catches_sign_and_gain():
    x = sine(320)
    delayed = np.concatenate([[0.0], x[:-1]])
    assert measure.match_error_pct(delayed, x) == pytest.approx(0.0, abs=1e-9)
    assert measure.match_error_pct(-delayed, x) > 40
    halved = measure.match_error_pct(delayed / 2, x)
    assert 10 < halved < 15


def test_match_sees_every_decimation_phase():
    # a stuck-at-zero output at a start phase where every 32nd filtered
    # sample falls on a zero crossing must still fail
    x = np.sin(2 * np.pi * 250e3 * PERIOD * (np.arange(320) - 64 + 0.5))
    assert measure.match_error_pct(np.zeros(320), x) > 20


def test_match_rejects_short_or_unequal_records():
    with pytest.raises(measure.MeasureError):
        measure.match_error_pct(np.zeros(50), np.zeros(50))
    with pytest.raises(measure.MeasureError):
        measure.match_error_pct(np.zeros(200), np.zeros(199))


def test_residue_picks_the_worst_in_either_order():
    time = np.linspace(0, 10, 11)
    small = np.where(time < 5, 0.15, -0.33)
    for plus in (small, small[::-1]):
        minus = -plus
        assert measure.residue_pct(time, plus, minus, time) == pytest.approx(110.0)
    assert measure.residue_pct(time, small, np.zeros(11), [1.0]) == pytest.approx(25.0)


def test_sampling_outside_the_run_fails():
    time = np.linspace(0, 1, 5)
    with pytest.raises(measure.MeasureError):
        measure.at(time, time, [1.5])


def test_codes_twos_complement():
    time = np.array([0.0, 1.0])
    vdd = 1.8
    bits = [np.full(2, vdd * bit) for bit in (1, 0, 1, 1)]
    assert measure.codes(time, bits, [0.5], vdd)[0] == -5
    bits = [np.full(2, vdd * bit) for bit in (0, 1, 0, 1)]
    assert measure.codes(time, bits, [0.5], vdd)[0] == 5
    bits[2] = np.full(2, vdd / 2)
    with pytest.raises(measure.MeasureError):
        measure.codes(time, bits, [0.5], vdd)


def test_power_sign_and_scale():
    time = np.linspace(0, 1e-6, 101)
    vdd = np.full(101, 1.8)
    drawn = np.full(101, -1e-3)
    assert measure.mean_power(time, (0, 1e-6), [(vdd, drawn)]) == pytest.approx(1.8e-3)
    returned = np.full(101, 0.5e-3)
    both = measure.mean_power(time, (0, 1e-6), [(vdd, drawn), (vdd, returned)])
    assert both == pytest.approx(0.9e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, (0, 2e-6), [(vdd, drawn)])


def edge(time, at, rising=True):
    wave = np.clip((time - at) / 0.1e-9, 0, 1)
    return wave if rising else 1 - wave


def test_select_lead_both_edges_and_worst_of_two():
    time = np.linspace(0, PERIOD, 6251)
    start, length = 15.8e-9, 14.7e-9
    early = edge(time, 13.5e-9)
    late = edge(time, 14.5e-9, rising=False)
    lead_early = measure.select_lead(time, [early], 0.5, [start], length)
    lead_late = measure.select_lead(time, [late], 0.5, [start], length)
    assert lead_early == pytest.approx(2.25e-9, abs=0.02e-9)
    assert lead_late == pytest.approx(1.25e-9, abs=0.02e-9)
    for pair in ([early, late], [late, early]):
        assert measure.select_lead(time, pair, 0.5, [start], length) == pytest.approx(lead_late)
    after = edge(time, 16.5e-9)
    assert measure.select_lead(time, [after], 0.5, [start], length) < 0


def test_select_lead_needs_a_change():
    time = np.linspace(0, PERIOD, 101)
    with pytest.raises(measure.MeasureError):
        measure.select_lead(time, [np.zeros(101)], 0.5, [15.8e-9], 14.7e-9)


def test_mean_error_keeps_its_sign_and_size():
    x = np.full(320, 0.01)
    delayed = np.concatenate([[0.0], x[:-1]])
    assert measure.mean_error_pct(delayed, x) == pytest.approx(0.0, abs=1e-9)
    assert measure.mean_error_pct(delayed + 0.002, x) == pytest.approx(0.2, abs=1e-9)
    assert measure.mean_error_pct(delayed - 0.004, x) == pytest.approx(-0.4, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_error_pct(delayed[:-1], x)


def test_mean_decimated_of_a_dc_modulator_run():
    x = np.full(125, 0.4)
    y, _, _ = difference.run(x)
    assert measure.mean_decimated(y) == pytest.approx(0.4, abs=2e-3)
    assert measure.mean_decimated(-y) == pytest.approx(-0.4, abs=2e-3)
    assert measure.mean_decimated(2 * y) == pytest.approx(0.8, abs=4e-3)


def test_mean_decimated_skips_the_unsettled_outputs():
    assert measure.mean_decimated(np.ones(measure.SINC3_SETTLE + 1)) == pytest.approx(1.0)
    alternating = 0.3 + np.where(np.arange(125) % 2, 1.0, -1.0)
    assert measure.mean_decimated(alternating) == pytest.approx(0.3, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.mean_decimated(np.ones(measure.SINC3_SETTLE))
