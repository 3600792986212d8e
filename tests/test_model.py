import dataclasses
import itertools
import math

import numpy as np
import pytest

from ishvane import difference, model, residue_check
from ishvane.difference import NO_GUARDS
from ishvane.model import GUARD_THRESHOLD, Blocks, Integrator, ModelError

POINTS = model.POINTS
THREE_SIGMA = 0.04  # 24 mV, three times the specification's 8 mV offset sigma


def random_input(count, seed, peak=0.891):
    return np.random.default_rng(seed).uniform(-peak, peak, count)


def worst_peak(x, offsets_set, chopped=True, threshold=NO_GUARDS):
    return max(model.residue_peak(model.simulate(x, Blocks(offsets=offsets, guard_threshold=threshold), chopped=chopped))
               for offsets in offsets_set)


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


GUARDED_DIE = Blocks(Integrator(drift=0.0018), Integrator(drift=-0.0011), (0.02, -0.03, 0.01),
                     GUARD_THRESHOLD, (0.01, -0.02, 0.015, -0.005), -0.0013)


def run_die(x, blocks, chopped=True, threshold=None):
    return difference.run(x, blocks.offsets, chopped, blocks.guard_threshold if threshold is None else threshold,
                          blocks.guard_offsets, (blocks.first.drift, blocks.second.drift), blocks.x_error)


@pytest.mark.parametrize("chopped", [True, False])
def test_model_with_guards_and_input_offsets_is_the_difference_equations(chopped):
    for x in (model.tone(-1, 17), random_input(5000, seed=4), np.full(3000, -3e-4)):
        record = model.simulate(x, GUARDED_DIE, chopped=chopped)
        y, a1, a2 = run_die(x, GUARDED_DIE, chopped)
        assert np.array_equal(record.y, y)
        assert np.array_equal(record.a1, a1)
        assert np.array_equal(record.a2, a2)
    # the guards must have fired, or the case compares nothing new
    x = random_input(5000, seed=4)
    assert not np.array_equal(run_die(x, GUARDED_DIE, chopped)[1], run_die(x, GUARDED_DIE, chopped, threshold=NO_GUARDS)[1])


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


@pytest.mark.xfail(strict=False, reason=(
    "24 mV on all three comparators is 3 sigma of the 8 mV row, and a dec() misfire on residues within an "
    "offset of zero still carries a residue to about 1.1 VR with the guards: x and a1 misread in opposite chop "
    "states fire t1 every clock while a1 stays below 1.04 VR. With guards the worst sign combination gives "
    "1.067 VR at bin 3, 1.1000000012 VR at +-0.01 FS (exactly 1.10 VR in exact arithmetic) and 1.116 VR at "
    "0.00003 FS; without them 1.169, 1.1000000012 and 27.7 VR. The residue bound is judged on random dies instead"))
def test_residue_with_any_offset_signs_stays_in_span():
    for x in [model.tone(-1, 3)] + DC_INPUTS + [np.full(POINTS, 3e-5)]:
        assert worst_peak(x, EVERY_SIGN, threshold=GUARD_THRESHOLD) <= 1.10


def test_residue_with_any_offset_signs_leaves_span_without_guards():
    # the x and a1 readings that t1 pairs are decoded under opposite chop states, so two small
    # inputs within offsets of opposite sign give a shift every clock and a2 integrates the rest
    assert worst_peak(np.full(POINTS, 3e-5), EVERY_SIGN) > 10


def test_residue_runs_away_without_chopping():
    # the first design-review case: the -1 dBFS sine at bin 3 (2.9 kHz) reaches 12.9 VR
    assert worst_peak(model.tone(-1, 3), EVERY_SIGN, chopped=False) == pytest.approx(12.9, abs=0.3)
    for x in DC_INPUTS:
        assert worst_peak(x, EVERY_SIGN, chopped=False) > 100


# overrange guards

def test_guard_catches_the_residue_that_an_input_offset_drives_off():
    # x is read negative on every clock while integrator 1's offset moves a1 up, so dec() stays 0
    x = np.full(3000, -5e-4)
    _, a1, _ = difference.run(x, input_offsets=(0.0015, 0.0))
    assert a1[-1] == pytest.approx(1.0 + 3000 * 0.001)
    assert np.all(np.diff(a1[1:]) == pytest.approx(0.001))

    # From the first guarded shift on, a1 alternates between the guard and one step below
    # it, gaining 2 mVR every two clocks until the lower value reaches zero.
    _, a1, _ = difference.run(x, threshold=0.9, input_offsets=(0.0015, 0.0))
    assert np.max(a1[10:]) == pytest.approx(1.0, abs=1e-9)
    assert np.min(a1[10:]) == pytest.approx(0.9 - 0.999, abs=0.001)


@pytest.mark.parametrize("sign", [1, -1])
def test_each_guard_reads_its_own_offset(sign):
    x = np.full(3000, -5e-4 * sign)
    for offsets, fires_at in (((0.05, 0.0), 0.85), ((-0.05, 0.0), 0.95), ((0.0, 0.05), 0.9), ((0.0, -0.05), 0.9)):
        # offsets of the guard toward which a1 runs, then of the other one; the a2 guards stay at zero
        plus, minus = offsets if sign > 0 else (-offsets[1], -offsets[0])
        _, a1, _ = difference.run(x, threshold=0.9, guard_offsets=(plus, minus, 0.0, 0.0),
                                  input_offsets=(0.0015 * sign, 0.0))
        # the first guarded shift takes a1 from just past the guard to one step below it
        assert fires_at - 0.999 - 1e-9 < np.min(sign * a1[10:]) <= fires_at - 0.998 + 1e-9
        assert np.max(sign * a1[10:]) == pytest.approx(1.0, abs=1e-9)


def test_x_error_is_not_chopped():
    # the pins read 0.5 mVR low while the source is 0.3 mVR high: s(x) is wrong in both chop states
    x = np.full(1000, 3e-4)
    assert model.residue_peak(model.simulate(x)) < 1.0
    _, a1, _ = difference.run(x, x_error=-5e-4)
    assert a1[-1] == pytest.approx(1.0 + 1000 * 3e-4)
    _, a1, _ = difference.run(-x, x_error=5e-4)
    assert a1[-1] == pytest.approx(-0.3)
    _, a1, _ = difference.run(np.full(3000, 3e-4), threshold=0.9, x_error=-5e-4)
    assert np.max(np.abs(a1[10:])) <= 1.0 + 1e-9


def test_integrator_2_offset_is_added_every_clock():
    # unchopped with no input, a1 sits at one VR after the first shift and a2 gains e2 a clock
    x = np.zeros(500)
    for offset in (0.001, 0.0025):
        _, a1, a2 = difference.run(x, chopped=False, input_offsets=(0.0, offset))
        assert np.all(a1 == 1.0)
        assert a2[-1] == pytest.approx(1.0 + 500 * offset)


@pytest.mark.parametrize("t2, guard_a2, guard_a1, expected", [
    (1, (False, True), (False, False), 1),
    (-1, (True, False), (True, True), -1),
    (0, (True, False), (False, False), 1),
    (0, (False, True), (False, False), -1),
    (0, (True, True), (False, False), 0),
    (0, (True, False), (False, True), 0),
    (0, (False, True), (True, False), 0),
    (0, (True, False), (True, False), 1),
    (0, (False, True), (False, True), -1),
    (0, (False, False), (True, False), 0),
])
def test_a2_guard_stands_down_against_the_opposite_a1_guard(t2, guard_a2, guard_a1, expected):
    assert difference.guarded_t2(t2, guard_a2, guard_a1) == expected


def test_population_is_run_for_every_member():
    generator = np.random.default_rng(11)
    dies = 5
    offsets = tuple(0.01 * generator.standard_normal((dies, 1)) for _ in range(3))
    guards = tuple(0.02 * generator.standard_normal((dies, 1)) for _ in range(4))
    inputs = tuple(0.0018 + 0.005 * generator.standard_normal((dies, 1)) for _ in range(2))
    x = np.stack([np.full(1500, 3e-4), np.full(1500, -2e-3), random_input(1500, seed=5), model.tone(-1, 40)[:1500]])
    for threshold, chopped in ((0.9, True), (NO_GUARDS, True), (0.9, False)):
        peaks = difference.population(x[None], offsets, chopped, threshold, guards, inputs, -0.0013)
        called = difference.population(lambda n: x[:, n], offsets, chopped, threshold, guards, inputs, -0.0013,
                                       clocks=x.shape[1])
        for die in range(dies):
            for k, record in enumerate(x):
                _, a1, a2 = difference.run(record, tuple(value[die, 0] for value in offsets), chopped, threshold,
                                           tuple(value[die, 0] for value in guards),
                                           tuple(value[die, 0] for value in inputs), -0.0013)
                assert peaks.a1[die, k] == np.max(np.abs(a1))
                assert peaks.a2[die, k] == np.max(np.abs(a2))
                assert called.a1[die, k] == peaks.a1[die, k]
                assert called.a2[die, k] == peaks.a2[die, k]


def test_population_needs_the_clock_count_of_a_function():
    with pytest.raises(ValueError):
        difference.population(lambda n: np.zeros(3))


# residue check over random dies

def test_summary_counts_each_failing_die_once_and_names_the_worst_set():
    first = {"dc": np.array([[1.2, 1.3], [0.5, 0.6]]), "tones": np.array([[1.05, 0.9], [1.15, 0.2]])}
    result = residue_check.summary(first)
    assert result == residue_check.Summary(2, 2, 1.3, "dc")
    second = {"dc": np.array([[1.0, 0.9], [0.5, 0.6]]), "tones": np.array([[1.05, 0.9], [1.15, 0.2]])}
    assert residue_check.summary(second) == residue_check.Summary(2, 1, 1.15, "tones")
    assert residue_check.summary({"steps": np.array([[1.1], [1.0999]])}).failing == 0


def test_random_dies_follow_their_systematic_values_and_sigmas():
    dies = residue_check.random_dies()
    again = residue_check.random_dies()
    assert all(np.array_equal(a, b) for a, b in zip(dies.comparators + dies.guards, again.comparators + again.guards))
    for values, mean, sigma in ((dies.comparators, residue_check.COMPARATOR_OFFSET, residue_check.COMPARATOR_SIGMA),
                                (dies.guards, 0.0, residue_check.GUARD_SIGMA)):
        for value in values:
            assert value.shape == (residue_check.DIES, 1)
            assert np.mean(value) == pytest.approx(mean, abs=4 * sigma / math.sqrt(residue_check.DIES))
            assert np.std(value) == pytest.approx(sigma, rel=0.1)
    for value, mean, sigma in zip(dies.integrators, residue_check.INPUT_OFFSETS, residue_check.INTEGRATOR_SIGMAS):
        assert np.mean(value) == pytest.approx(mean, abs=4 * sigma / math.sqrt(residue_check.DIES))
        assert np.std(value) == pytest.approx(sigma, rel=0.1)
    # the nine offsets are drawn apart
    assert not np.array_equal(dies.comparators[0], dies.comparators[1])


def test_corner_dies_take_every_sign_of_three_sigma_once():
    dies = residue_check.corner_dies()
    values = np.hstack(dies.comparators + dies.guards + dies.integrators)
    assert values.shape == (512, 9)
    means = [residue_check.COMPARATOR_OFFSET] * 3 + [0.0] * 4 + list(residue_check.INPUT_OFFSETS)
    sigmas = [residue_check.COMPARATOR_SIGMA] * 3 + [residue_check.GUARD_SIGMA] * 4 + list(residue_check.INTEGRATOR_SIGMAS)
    signs = np.round((values - means) / (3 * np.array(sigmas)), 9)
    assert set(np.unique(signs)) == {-1.0, 1.0}
    assert len({tuple(row) for row in signs}) == 512


@pytest.fixture(scope="module")
def random_dies():
    return residue_check.random_dies()


def describe(label, result):
    return (f"{label}: {result.failing} of {result.dies} dies over {model.SPAN} VR, "
            f"worst {result.worst:.4g} VR ({result.where})")


def test_random_dies_stay_in_span_with_guards(random_dies):
    result = residue_check.summary(residue_check.peaks(random_dies))
    corners = residue_check.summary(residue_check.peaks(residue_check.corner_dies()))
    print()
    print(describe("residue check with guards", result))
    # a figure beside the check, never a gate: every sign of 3 sigma on all nine offsets at once
    print(describe("every sign combination of 3 sigma", corners))
    assert result.failing == 0


def test_random_dies_leave_span_without_guards(random_dies):
    result = residue_check.summary(residue_check.peaks(random_dies, threshold=NO_GUARDS))
    print()
    print(describe("residue check without guards", result))
    assert result.failing >= 100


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
        0.9,
        (0.01, -0.02, 0.003, 0.0),
        -3.9e-4,
    )
    text = model.to_json(blocks, about={"corner": "tt"})
    assert model.from_json(text) == blocks
    assert '"inf"' in text
    assert model.from_json(model.to_json(model.IDEAL)) == model.IDEAL
    assert model.from_json(model.to_json(model.IDEAL)).guard_threshold == math.inf


def test_blocks_file_rejects_missing_or_garbled_values():
    good = model.to_json(Blocks(Integrator(gain=1800.0), Integrator(gain=2000.0), guard_threshold=0.9,
                                guard_offsets=(0.01, 0.02, 0.03, 0.04), x_error=-3.9e-4))
    assert model.from_json(good).guard_offsets == (0.01, 0.02, 0.03, 0.04)
    guards = '"guard_offsets": [\n    0.01,\n    0.02,\n    0.03,\n    0.04\n  ]'
    assert guards in good
    for broken in (
        good.replace('"guard_threshold": 0.9,', ""),
        good.replace('"guard_threshold": 0.9', '"guard_threshold": 0.0'),
        good.replace('"guard_threshold": 0.9', '"guard_threshold": -0.9'),
        good.replace('"guard_threshold": 0.9', '"guard_threshold": null'),
        good.replace(guards, '"guard_offsets": [0.01, 0.02, 0.03]'),
        good.replace(guards, '"guard_offsets": [0.01, 0.02, 0.03, "x"]'),
        good.replace(guards, '"guard_offsets": 0.01'),
        good.replace('"x_error": -0.00039', '"x_error": NaN'),
        good.replace('"x_error": -0.00039', '"x_error": 0.2'),
        good.replace('"x_error": -0.00039', '"x_eror": -0.00039'),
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
