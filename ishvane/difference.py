import math
from typing import NamedTuple

import numpy as np

NO_GUARDS = math.inf


def polarity(value):
    return 1 if value > 0 else -1


def decide(p, q):
    return int(p == q == 1) - int(p == q == -1)


def guard_readings(residue, threshold, offsets):
    """Plus and minus guard of one residue: each reads the residue plus its own offset against +-threshold."""
    return residue + offsets[0] > threshold, residue + offsets[1] < -threshold


def guarded_t2(t2, guard_a2, guard_a1):
    """t2 or else the a2 guard, which stands down while the a1 guard of the opposite sign reads high.

    a1 then brings a2 back by itself, and a guarded shift on top of it throws a2 past the far guard.
    """
    plus2, minus2 = guard_a2
    plus1, minus1 = guard_a1
    if t2 != 0 or plus2 == minus2:
        return t2
    if plus2:
        return 0 if minus1 else 1
    return 0 if plus1 else -1


def run(x, offsets=(0.0, 0.0, 0.0), chopped=True, threshold=NO_GUARDS, guard_offsets=(0.0, 0.0, 0.0, 0.0),
        input_offsets=(0.0, 0.0), x_error=0.0):
    """Difference equations of the modulator, in units of VR.

    x holds the sampled input of each clock; offsets are the input-referred
    offsets of the x, a1 and a2 comparators. A finite threshold adds the
    overrange guards at plus and minus threshold on both residues, with the
    offsets of the a1 guards (plus, minus) and the a2 guards (plus, minus).
    input_offsets are added to each integrator's charge every clock, and
    x_error to x where the x comparator reads it (it is not chopped). Returns
    y and both residues at the end of each clock.
    """
    count = len(x)
    y = np.zeros(count)
    a1_held = np.zeros(count)
    a2_held = np.zeros(count)
    a1 = a2 = 0.0
    code1 = code2 = 0.0
    sign_a1_held = -1
    guard_a1_held = (False, False)
    chop = 1

    for n in range(count):
        chop = -chop if chopped else 1

        def read(value, offset):
            return chop * polarity(chop * value + offset)

        sign_x = read(x[n] + x_error, offsets[0])
        sign_a2 = read(a2, offsets[2])
        guard_a2 = guard_readings(a2, threshold, guard_offsets[2:])

        # quantizer
        y[n] = code2 + sign_a2 / 2

        # integrator 1, guarded by the a1 guards read with the held s(a1)
        t1 = decide(sign_x, sign_a1_held)
        if t1 == 0:
            t1 = int(guard_a1_held[0]) - int(guard_a1_held[1])
        a1 = a1 + (x[n] + input_offsets[0]) - t1
        code1 = code1 + t1 - y[n]
        sign_a1 = read(a1, offsets[1])
        guard_a1 = guard_readings(a1, threshold, guard_offsets[:2])

        # integrator 2
        t2 = guarded_t2(decide(sign_a1, sign_a2), guard_a2, guard_a1)
        a2 = a2 + (a1 + input_offsets[1]) - t2
        code2 = code2 + code1 + t2 - y[n]
        sign_a1_held = sign_a1
        guard_a1_held = guard_a1

        a1_held[n] = a1
        a2_held[n] = a2

    return y, a1_held, a2_held


class Peaks(NamedTuple):
    a1: np.ndarray
    a2: np.ndarray


def population(x, offsets=(0.0, 0.0, 0.0), chopped=True, threshold=NO_GUARDS, guard_offsets=(0.0, 0.0, 0.0, 0.0),
               input_offsets=(0.0, 0.0), x_error=0.0, clocks=None):
    """The residues of run() over many dies and inputs at once, kept to each one's peaks.

    x is an array whose last axis holds the clocks or, with clocks given, a
    function of the clock index that returns that clock's input. The input
    and every offset may be arrays, and all of them broadcast to one shape,
    that of the population. Returns the peak |a1| and |a2| of each member.
    """
    if callable(x):
        if clocks is None:
            raise ValueError("an input given as a function needs its number of clocks")
        source = x
    else:
        x = np.asarray(x, dtype=float)
        clocks = x.shape[-1]
        source = lambda n: x[..., n]

    terms = [source(0), x_error, *offsets, *guard_offsets, *input_offsets]
    shape = np.broadcast_shapes(*(np.shape(term) for term in terms))
    offset_x, offset_a1, offset_a2 = (np.asarray(value, dtype=float) for value in offsets)
    input1, input2 = input_offsets
    guarded = threshold != NO_GUARDS

    a1 = np.zeros(shape)
    a2 = np.zeros(shape)
    highest1, lowest1, highest2, lowest2 = (np.zeros(shape) for _ in range(4))
    positive_a1_held = np.zeros(shape, dtype=bool)
    guard_a1_held = np.zeros(shape)
    chop = 1

    for n in range(clocks):
        chop = -chop if chopped else 1
        value = source(n)
        sensed = value + x_error

        # Each reading as the sign that the logic decodes, true for positive. v + o > 0 holds
        # exactly when v > -o, and -v + o > 0 when o > v, so these match run() bit for bit.
        if chop > 0:
            positive_x = sensed > -offset_x
            positive_a2 = a2 > -offset_a2
        else:
            positive_x = sensed >= offset_x
            positive_a2 = a2 >= offset_a2

        # integrator 1
        t1 = np.where(positive_x == positive_a1_held, positive_x * 2.0 - 1.0, guard_a1_held)
        a1 = a1 + (value + input1) - t1
        positive_a1 = a1 > -offset_a1 if chop > 0 else a1 >= offset_a1

        # integrator 2, with the a2 guard standing down against the opposite a1 guard
        both = positive_a1 == positive_a2
        t2 = positive_a1 * 2.0 - 1.0
        if guarded:
            plus1, minus1 = guard_readings(a1, threshold, guard_offsets[:2])
            plus2, minus2 = guard_readings(a2, threshold, guard_offsets[2:])
            suppressed = (plus2 & minus1) | (minus2 & plus1)
            guard2 = (plus2 * 1.0 - minus2) * ~suppressed
            t2 = np.where(both, t2, guard2)
            guard_a1_held = plus1 * 1.0 - minus1
        else:
            t2 = t2 * both
        a2 = a2 + (a1 + input2) - t2

        positive_a1_held = positive_a1
        np.maximum(highest1, a1, out=highest1)
        np.minimum(lowest1, a1, out=lowest1)
        np.maximum(highest2, a2, out=highest2)
        np.minimum(lowest2, a2, out=lowest2)

    return Peaks(np.maximum(highest1, -lowest1), np.maximum(highest2, -lowest2))
