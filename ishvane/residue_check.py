import itertools
from typing import NamedTuple

import numpy as np

from ishvane import difference
from ishvane.model import FULL_SCALE, GUARD_THRESHOLD, POINTS, SPAN
from ishvane.timing import VR

MV = 1e-3 / VR

# systematic values, each from the run named beside it (tt, no mismatch)
COMPARATOR_OFFSET = -0.250 * MV  # model bench, schematic StrongARM by slow ramp (offset_mv)
X_ERROR = -0.2316 * MV  # model bench, extracted integrator 1's pins at the s1 strobe (x_error_mv)
INPUT_OFFSETS = (
    0.00108,  # clean-clone CI of f80e977, extracted integrator 1's drift a clock
    0.0015396,  # model bench, integrator 2 (extracted ota and switches, schematic caps2) drift a clock
)

COMPARATOR_SIGMA = 5 * MV  # design target
GUARD_SIGMA = 8 * MV  # guard budget
# make integrator_mismatch, 8 samples at tt: 4.42 and 4.12 mV, both over the 2 mV budget, which is taken where larger
INTEGRATOR_SIGMAS = (max(2.0, 4.419) * MV, max(2.0, 4.119) * MV)

DIES = 1000
SEED = 2026

# inputs: DC of each sign, -1 dBFS tones, and steps between 0 and +-1 dBFS
DC_LEVELS = np.geomspace(1e-6, 0.03, 40) * FULL_SCALE
DC_CLOCKS = 2000
LEVEL = 10 ** (-1 / 20) * FULL_SCALE
TONE_BINS = np.arange(1, 256)
TONE_CLOCKS = 512
STEP_INSTANTS = 64 + 7 * np.arange(32)
STEP_CLOCKS = 128


class Dies(NamedTuple):
    """Offsets in VR, each an array with one row a die."""

    comparators: tuple  # x, a1, a2
    guards: tuple  # a1 plus, a1 minus, a2 plus, a2 minus
    integrators: tuple  # input offsets of integrators 1 and 2

    @property
    def count(self):
        return len(self.comparators[0])


def random_dies(count=DIES, seed=SEED, integrator_sigmas=INTEGRATOR_SIGMAS):
    generator = np.random.default_rng(seed)

    def draw(mean, sigma):
        return mean + sigma * generator.standard_normal((count, 1))

    return Dies(tuple(draw(COMPARATOR_OFFSET, COMPARATOR_SIGMA) for _ in range(3)),
                tuple(draw(0.0, GUARD_SIGMA) for _ in range(4)),
                tuple(draw(mean, sigma) for mean, sigma in zip(INPUT_OFFSETS, integrator_sigmas)))


def corner_dies(spread=3.0, integrator_sigmas=INTEGRATOR_SIGMAS):
    """Every sign combination of spread sigma on all nine offsets, 512 dies."""
    means = [COMPARATOR_OFFSET] * 3 + [0.0] * 4 + list(INPUT_OFFSETS)
    sigmas = [COMPARATOR_SIGMA] * 3 + [GUARD_SIGMA] * 4 + list(integrator_sigmas)
    signs = np.array(list(itertools.product((1.0, -1.0), repeat=9)))
    values = [(mean + spread * sigma * signs[:, k])[:, None] for k, (mean, sigma) in enumerate(zip(means, sigmas))]
    return Dies(tuple(values[:3]), tuple(values[3:7]), tuple(values[7:]))


def peaks(dies, threshold=GUARD_THRESHOLD, seed=SEED):
    """The larger residue peak of every die (rows) over every input (columns) of each input set."""

    def run(x, clocks):
        result = difference.population(x, dies.comparators, threshold=threshold, guard_offsets=dies.guards,
                                       input_offsets=dies.integrators, x_error=X_ERROR, clocks=clocks)
        return np.maximum(result.a1, result.a2)

    dc = np.concatenate([DC_LEVELS, -DC_LEVELS])

    # each die meets each tone at a phase of its own, so that the dies cover every part of a slow tone
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, (dies.count, len(TONE_BINS)))
    rates = 2 * np.pi * TONE_BINS / POINTS

    before = np.repeat([0.0, 0.0, LEVEL, -LEVEL], len(STEP_INSTANTS))
    after = np.repeat([LEVEL, -LEVEL, 0.0, 0.0], len(STEP_INSTANTS))
    instants = np.tile(STEP_INSTANTS, 4)

    return {
        "dc": run(lambda n: dc, DC_CLOCKS),
        "tones": run(lambda n: LEVEL * np.sin(phases + rates * n), TONE_CLOCKS),
        "steps": run(lambda n: np.where(n < instants, before, after), int(STEP_INSTANTS[-1]) + STEP_CLOCKS),
    }


class Summary(NamedTuple):
    dies: int
    failing: int
    worst: float
    where: str


def summary(sets, span=SPAN):
    """Dies whose residue leaves the span at any input, and the worst peak with its input set."""
    every = np.concatenate(list(sets.values()), axis=1)
    worst_set = max(sets, key=lambda name: sets[name].max())
    return Summary(len(every), int(np.sum(np.any(every > span, axis=1))), float(every.max()), worst_set)
