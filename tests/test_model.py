import itertools
import math

import numpy as np
import pytest

from ishvane import difference, model
from ishvane.model import Blocks, Integrator, ModelError

POINTS = model.POINTS
THREE_SIGMA = 0.04  # 24 mV, three times the specification's 8 mV offset sigma


def random_input(count, seed, peak=0.891):
    return np.random.default_rng(seed).uniform(-peak, peak, count)


def worst_peak(x, offsets_set, chopped=True):
    return max(model.residue_peak(model.simulate(x, Blocks(offsets=offsets), chopped=chopped)) for offsets in offsets_set)


EQUAL_SIGNS = [(THREE_SIGMA,) * 3, (-THREE_SIGMA,) * 3]
EVERY_SIGN = [tuple(THREE_SIGMA * sign for sign in signs) for signs in itertools.product((1, -1), repeat=3)]
DC_INPUTS = [np.full(POINTS, 0.01), np.full(POINTS, -0.01)]


# ideal model

@pytest.mark.parametrize("offsets, chopped", [((0.0, 0.0, 0.0), True), ((0.04, -0.03, 0.02), True), ((0.04, -0.03, 0.02), False)])
def test_ideal_model_is_the_difference_equations(offsets, chopped):
    for x in (model.tone(-1, 17), model.tone(-1, 255), random_input(5000, seed=3)):
        record = model.simulate(x, Blocks(offsets=offsets), chopped=chopped)
        y, a1, a2 = difference.run(x, offsets, chopped)
        assert np.array_equal(record.y, y)
        assert np.array_equal(record.a1, a1)
        assert np.array_equal(record.a2, a2)


def test_ideal_sndr_at_band_edge():
    # the architecture's difference-equation run gives 70.6 dB; the tone phase and
    # the noise bins counted move it by a few tenths
    result = model.worst_sndr(model.IDEAL)
    assert result.band_edge == pytest.approx(70.6, abs=0.5)
    assert result.low_tone == pytest.approx(70.6, abs=1.5)
    assert result.sndr == min(result.low_tone, result.band_edge)


def test_ideal_states_stay_inside_their_ranges():
    record = model.simulate(model.tone(-1, 255))
    assert model.residue_peak(record) <= 1.0
    assert np.max(np.abs(record.d1)) <= 1
    assert np.max(np.abs(record.d2)) <= 1.5
    assert np.max(np.abs(2 * record.y)) <= 6


def test_tone_level_and_coherence():
    x = model.tone(-1, 255)
    assert np.max(np.abs(x)) == pytest.approx(0.891, abs=0.001)
    assert len(x) == POINTS
    spectrum = np.abs(np.fft.rfft(x))
    assert np.argmax(spectrum) == 255
    assert np.sum(spectrum > 1e-6 * spectrum.max()) == 1


# SNDR measurement

def flat_noise(power_per_bin, seed):
    """Noise with exactly power_per_bin in every bin from 1 to Nyquist and random phases."""
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, POINTS // 2 + 1)
    magnitude = np.sqrt(power_per_bin / 2) * POINTS
    spectrum = magnitude * np.exp(1j * phases)
    spectrum[0] = spectrum[-1] = 0
    return np.fft.irfft(spectrum, POINTS)


@pytest.mark.parametrize("bin, amplitude, power_per_bin", [(17, 0.891, 1e-9), (255, 0.3, 1e-7), (100, 0.05, 1e-10)])
def test_sndr_of_tone_and_flat_noise(bin, amplitude, power_per_bin):
    y = amplitude * np.sin(2 * np.pi * bin * np.arange(POINTS) / POINTS + 0.4) + flat_noise(power_per_bin, seed=bin)
    expected = 10 * math.log10(amplitude**2 / 2 / (model.BAND_BINS * power_per_bin))
    assert model.sndr_db(y, bin) == pytest.approx(expected, abs=0.5)


def test_sndr_of_tone_and_gaussian_noise():
    # white noise of variance sigma^2 puts sigma^2 / 32 into 250 kHz; eight seeds
    # keep the estimator's own spread (about 0.3 dB a record) inside the bar
    sigma = 1e-3
    x = model.tone(-1, 255)
    figures = [model.sndr_db(x + sigma * np.random.default_rng(seed).standard_normal(POINTS), 255) for seed in range(8)]
    expected = 10 * math.log10(0.891**2 / 2 / (sigma**2 / 32))
    assert np.mean(figures) == pytest.approx(expected, abs=0.5)


def test_sndr_counts_an_in_band_harmonic_and_not_one_outside():
    x = model.tone(0, 60)
    third = 10 ** (-50 / 20) * np.sin(2 * np.pi * 180 * np.arange(POINTS) / POINTS)
    floor = flat_noise(1e-14, seed=1)
    assert model.sndr_db(x + third + floor, 60) == pytest.approx(50.0, abs=0.1)
    outside = 10 ** (-50 / 20) * np.sin(2 * np.pi * 600 * np.arange(POINTS) / POINTS)
    assert model.sndr_db(x + outside + floor, 60) > 80


def test_sndr_rejects_bad_records_and_bins():
    y = model.tone(-1, 255)
    for length in (POINTS - 1, POINTS + 1, POINTS // 2):
        with pytest.raises(ModelError):
            model.sndr_db(np.resize(y, length), 255)
    for bin in (0, 1, 2, 256, 300, 4000):
        with pytest.raises(ModelError):
            model.sndr_db(y, bin)
    broken = y.copy()
    broken[10] = np.nan
    with pytest.raises(ModelError):
        model.sndr_db(broken, 255)
    with pytest.raises(ModelError):
        model.sndr_db(np.zeros(POINTS), 255)


def test_worst_sndr_picks_the_lower_in_either_order():
    # the leak's harmonics pull bin 17 down; a common DAC step error costs more at bin 255
    leaky = model.worst_sndr(Blocks(first=Integrator(gain=10 ** (60 / 20), sampled=3.0)))
    assert leaky.low_tone < leaky.band_edge - 5
    assert leaky.sndr == leaky.low_tone
    common = model.worst_sndr(Blocks(first=Integrator(dac_plus=1.01, dac_minus=1.01)))
    assert common.band_edge < common.low_tone
    assert common.sndr == common.band_edge


# state bound

def test_state_bound_of_appendix_a():
    """The bound of "A Clipping-free Multi-bit Sigma-Delta Modulator with
    Digital-controlled Analog Integrators", Appendix A, for N = 2.

    There u_N is the whole state of the last integrator at the quantizer, here
    u2(n) = D2(n) + a2(n), the code plus the residue that the quantizer reads
    in clock n. The quantizer adds e_q to it, so e_q(n) = y(n) - u2(n) =
    s(a2(n))/2 - a2(n). The loop gives u2(n) = x(n-1) - 2 e_q(n-1) + e_q(n-2),
    hence |u2| < |x|max + 3 |e_q|max, and |e_q| stays within half an LSB
    while the residue stays within one VR.
    """
    x = random_input(100_000, seed=7)
    record = model.simulate(x)
    state = np.concatenate([[0.0], record.d2[:-1] + record.a2[:-1]])
    error = record.y - state

    assert np.max(np.abs(error)) <= 0.5
    assert np.max(np.abs(state)) < np.max(np.abs(x)) + 3 * np.max(np.abs(error))
    predicted = x[1:-1] - 2 * error[1:-1] + error[:-2]
    assert np.allclose(state[2:], predicted, atol=1e-9)
    assert np.max(np.abs(state)) > 1.5


# conventional loop

def test_conventional_loop_clips():
    edge = model.tone(-1, 255)
    record = model.simulate(edge, shifting=False)
    assert model.residue_peak(record) == pytest.approx(model.SPAN)
    # the architecture gives about 35 dB for this loop
    assert model.sndr_db(record.y, 255) < 45
    assert model.sndr_db(model.simulate(model.tone(-1, 17), shifting=False).y, 17) < 45
    assert model.sndr_db(model.simulate(edge).y, 255) > 65


# chopped comparator offsets

def test_residue_with_equal_offsets_stays_in_span():
    for x in [model.tone(-1, 3)] + DC_INPUTS:
        # the architecture gives about 1.08 VR
        assert worst_peak(x, EQUAL_SIGNS) <= 1.10


@pytest.mark.xfail(strict=True, reason=(
    "with the x and a1 offsets of opposite sign, the held a1 reading and the x reading "
    "are decoded under opposite chop states, so two small inputs give a shift every clock; "
    "a1 then swings between 0 and one VR and a2 integrates the misread half (1.17 VR at "
    "bin 3, 1.1000000012 VR at 0.01 FS, 27.7 VR at 0.00003 FS)"))
def test_residue_with_any_offset_signs_stays_in_span():
    for x in [model.tone(-1, 3)] + DC_INPUTS + [np.full(POINTS, 3e-5)]:
        assert worst_peak(x, EVERY_SIGN) <= 1.10


def test_residue_runs_away_without_chopping():
    # the first design-review case: the -1 dBFS sine at bin 3 (2.9 kHz) reaches 12.9 VR
    assert worst_peak(model.tone(-1, 3), EVERY_SIGN, chopped=False) == pytest.approx(12.9, abs=0.3)
    for x in DC_INPUTS:
        assert worst_peak(x, EVERY_SIGN, chopped=False) > 100


# DAC levels

def asymmetric(difference):
    return Blocks(first=Integrator(dac_plus=1 + difference / 2, dac_minus=1 - difference / 2))


def test_step_asymmetry_enters_unshaped():
    ideal = model.worst_sndr(model.IDEAL).sndr
    # the design review gives about 3 dB for 0.1% and about 51 dB for 1%
    assert 1.0 < ideal - model.worst_sndr(asymmetric(0.001)).sndr < 5.0
    assert model.worst_sndr(asymmetric(0.01)).sndr == pytest.approx(51, abs=3)


def test_common_step_error_is_shaped():
    common = Blocks(first=Integrator(dac_plus=1.01, dac_minus=1.01))
    assert model.worst_sndr(model.IDEAL).sndr - model.worst_sndr(common).sndr < 3.0


# finite gain

@pytest.mark.parametrize("gain_db, expected", [(60, 70.2), (45, 66.4), (40, 60.0)])
def test_leak_at_band_edge(gain_db, expected):
    # 3/A on both residues; at the band edge every harmonic falls out of band
    stage = Integrator(gain=10 ** (gain_db / 20), sampled=3.0)
    assert model.worst_sndr(Blocks(stage, stage)).band_edge == pytest.approx(expected, abs=1.5)


def test_leak_harmonics_fall_in_band_at_the_low_tone():
    stage = Integrator(gain=10 ** (60 / 20), sampled=3.0)
    result = model.worst_sndr(Blocks(stage, stage))
    assert result.low_tone < result.band_edge - 5


# settling, noise and swing

def test_settling_linear_slewing_and_slew_only():
    linear = Integrator(tau=2e-9, window=14.4e-9)
    assert linear.shortfall(0.5) == pytest.approx(0.5 * math.exp(-7.2))
    assert linear.shortfall(-0.5) == pytest.approx(-0.5 * math.exp(-7.2))

    # slew 60 MV/s = 100 VR/us, so slew * tau = 0.2 VR
    slewing = Integrator(tau=2e-9, slew=60e6, window=14.4e-9)
    assert slewing.shortfall(0.1) == pytest.approx(0.1 * math.exp(-7.2))
    slewing_time = (1.0 - 0.2) / 100e6
    assert slewing.shortfall(1.0) == pytest.approx(0.2 * math.exp(-(14.4e-9 - slewing_time) / 2e-9))
    assert slewing.shortfall(2.0) == pytest.approx(2.0 - 100e6 * 14.4e-9)

    slow = Integrator(slew=30e6, window=14.4e-9)
    assert slow.shortfall(1.0) == pytest.approx(1.0 - 50e6 * 14.4e-9)
    assert slow.shortfall(0.5) == 0.0
    assert Integrator().shortfall(1.0) == 0.0


def test_slew_limited_step_never_overshoots():
    stage = Integrator(tau=2e-9, slew=30e6, window=14.4e-9)
    for step in (0.05, 0.3, 0.72, 1.5, 3.0):
        assert 0 < stage.shortfall(step) < step
    assert stage.shortfall(3.0) == pytest.approx(3.0 - 50e6 * 14.4e-9)


def test_input_noise_is_unshaped():
    sigma = 0.01
    x = model.tone(-1, 255)
    figures = [model.sndr_db(model.simulate(x, Blocks(first=Integrator(noise=sigma)), seed=seed).y, 255) for seed in range(1, 5)]
    expected = 10 * math.log10(0.891**2 / 2 / (sigma**2 / 32))
    assert np.mean(figures) == pytest.approx(expected, abs=0.5)
    assert model.simulate(x, Blocks(first=Integrator(noise=sigma)), seed=1).y.tolist() == model.simulate(x, Blocks(first=Integrator(noise=sigma)), seed=1).y.tolist()


def test_swing_clips_the_residue():
    record = model.simulate(model.tone(-1, 255), Blocks(first=Integrator(swing=0.8)))
    assert np.max(np.abs(record.a1)) == pytest.approx(0.8)
    assert np.max(np.abs(record.a2)) > 0.8


# blocks file

def test_blocks_round_trip():
    blocks = Blocks(
        Integrator(gain=1800.0, tau=1.6e-9, slew=120e6, dac_plus=1.0003, dac_minus=0.9998, noise=2e-4, swing=1.15),
        Integrator(gain=2500.0, sampled=2.05, drift=-4e-4),
        (0.004, -0.002, 0.001),
    )
    text = model.to_json(blocks, about={"corner": "tt"})
    assert model.from_json(text) == blocks
    assert '"inf"' in text
    assert model.from_json(model.to_json(model.IDEAL)) == model.IDEAL


def test_blocks_file_rejects_missing_or_garbled_values():
    good = model.to_json(Blocks(Integrator(gain=1800.0), Integrator(gain=2000.0)))
    for broken in (
        good.replace('"gain": 1800.0,', ""),
        good.replace('"gain": 1800.0', '"gain": null'),
        good.replace('"gain": 1800.0', '"gain": NaN'),
        good.replace('"gain": 1800.0', '"gain": "1800"'),
        good.replace('"gain": 1800.0', '"gain": -1800.0'),
        good.replace('"tau": 0.0', '"tau": "inf"'),
        good.replace('"gain": 1800.0', '"gian": 1800.0'),
        good.replace('"offsets"', '"offset"'),
        good[: len(good) // 2],
        "",
        "[]",
    ):
        with pytest.raises(ModelError):
            model.from_json(broken)


def test_leak_follows_the_reset_charge_and_drift_adds_each_clock():
    leaky = Integrator(gain=1000.0, sampled=2.0)
    assert leaky.integrate(0.5, 0.0, 0, 0.0, math.inf, 0.0) == pytest.approx(0.5 * (1 - 0.002))
    assert leaky.integrate(-0.5, 0.0, 0, 0.0, math.inf, 0.0) == pytest.approx(-0.5 * (1 - 0.002))
    drifting = Integrator(drift=1e-3)
    assert drifting.integrate(0.2, 0.0, 0, 0.0, math.inf, 0.0) == pytest.approx(0.201)
    assert drifting.integrate(0.2, 0.0, 1, 0.0, math.inf, 0.0) == pytest.approx(0.201 - 1.0)


def test_first_drift_shows_as_an_input_offset():
    from ishvane import measure
    x = np.full(400, 0.1)
    shifted = model.simulate(x, Blocks(first=Integrator(drift=0.002))).y
    assert measure.mean_decimated(shifted) == pytest.approx(0.102, abs=5e-4)
    assert measure.mean_decimated(model.simulate(-x, Blocks(first=Integrator(drift=-0.002))).y) == pytest.approx(-0.102, abs=5e-4)


def test_feedthrough_follows_the_input_step_and_leaves_a_dc_input_alone():
    coupled = Integrator(feedthrough=-0.004)
    assert coupled.integrate(0.2, 0.5, 0, 0.0, math.inf, 0.3) == pytest.approx(0.2 - 0.004 * 0.2 + 0.5)
    assert coupled.integrate(0.2, 0.5, 0, 0.0, math.inf, 0.5) == pytest.approx(0.7)

    x = np.full(600, 0.4)
    blocks = Blocks(first=Integrator(feedthrough=-0.004), second=Integrator(feedthrough=0.003))
    assert np.array_equal(model.simulate(x, blocks).y, model.simulate(x, Blocks(second=blocks.second)).y)
    assert not np.array_equal(model.simulate(x, blocks).y, model.simulate(x).y)


def test_feedthrough_larger_than_a_coupling_is_refused():
    with pytest.raises(ModelError):
        Integrator(feedthrough=0.2)
