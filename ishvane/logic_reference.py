from collections import Counter

import numpy as np

from ishvane.difference import decide
from ishvane.timing import PERIOD, PHASE_END, PHASE_START

OUTPUTS = ("t1p", "t1n", "t2p", "t2n", "chop", "y3", "y2", "y1", "y0")
GUARDS = ("g1p", "g1n", "g2p", "g2n")

# clocks in which a guard rule set t1 or t2, by the rule
GUARD_TERMS = ("t1_guarded_up", "t1_guarded_down", "t2_guarded_up", "t2_guarded_down",
               "t2_suppressed_up", "t2_suppressed_down", "a1_guards_contradict", "a2_guards_contradict")

# settled instants: t1 before p2's rise, t2 and chop before p4's rise, Y after 16.1 ns
READ_INSTANT = {
    "t1p": 15.5e-9, "t1n": 15.5e-9,
    "t2p": 46.0e-9, "t2n": 46.0e-9, "chop": 46.0e-9,
    "y3": 62.0e-9, "y2": 62.0e-9, "y1": 62.0e-9, "y0": 62.0e-9,
}

# a reset edge this close to a clock edge that reads rst_n has no defined order
RESET_MARGIN = 0.5e-9

UNKNOWN = -1

# edges that read rst_n; p3's fall only loads the a1 guards, which have no reset
CLOCK_EDGES = {
    "p2_rise": PHASE_START["p2"],
    "p2_fall": PHASE_END["p2"],
    "p4_fall": PHASE_END["p4"],
}
GUARD_EDGE = PHASE_END["p3"]


class ReferenceError(Exception):
    pass


def reading(bit, chop):
    """Sign of a comparator input from its output bit and the chop state of its strobe."""
    if chop is None:
        return None
    return 1 if int(bit) != chop else -1


def decision(p, q):
    if p is None or q is None:
        return None
    return decide(p, q)


def guard_shift(high, low):
    """Shift toward zero from a residue's guard pair; a pair that both read high gives none."""
    if high is None or low is None:
        return None
    return int(high and not low) - int(low and not high)


def first_shift(decision, a1_guards):
    """t1 and the guard rule that set it, if one did."""
    if decision is None or decision != 0:
        return decision, None
    shift = guard_shift(*a1_guards)
    if shift is None:
        return None, None
    if a1_guards == (1, 1):
        return 0, "a1_guards_contradict"
    return shift, {1: "t1_guarded_up", -1: "t1_guarded_down", 0: None}[shift]


def second_shift(decision, a2_guards, a1_guards):
    """t2 and the guard rule that set it; an a2 guard yields to the opposite a1 guard of the same a1."""
    if decision is None or decision != 0:
        return decision, None
    shift = guard_shift(*a2_guards)
    if shift is None:
        return None, None
    if a2_guards == (1, 1):
        return 0, "a2_guards_contradict"
    if shift == 0:
        return 0, None
    opposite = guard_shift(*a1_guards)
    if opposite is None:
        return None, None
    if opposite == -shift:
        return 0, "t2_suppressed_up" if shift == 1 else "t2_suppressed_down"
    return shift, "t2_guarded_up" if shift == 1 else "t2_guarded_down"


def code_bits(code):
    """Four-bit two's-complement Y, most significant bit first."""
    if not -8 <= code <= 7:
        raise ReferenceError(f"Y = {code} does not fit in four bits")
    return [(code >> shift) & 1 for shift in (3, 2, 1, 0)]


def reset_events(resets, clocks):
    events = []
    edges = np.concatenate([
        np.arange(clocks + 1) * PERIOD + offset for offset in CLOCK_EDGES.values()])
    previous = -np.inf
    for asserted, released in resets:
        if not previous <= asserted < released:
            raise ReferenceError("reset intervals must be ordered and must not overlap")
        for instant in (asserted, released):
            if np.min(np.abs(edges - instant)) < RESET_MARGIN:
                raise ReferenceError(f"reset edge at {instant * 1e9:.2f} ns is within 0.5 ns of a clock edge")
        events += [(asserted, "assert", None), (released, "release", None)]
        previous = released
    return events


def expected(cx, ca1, ca2, guards, resets, tally=None):
    """Outputs of the logic at the read instants of every clock.

    cx, ca1 and ca2 hold each comparator's output bit after its decision in
    that clock, and guards the bits of g1p, g1n, g2p and g2n. resets lists
    (asserted, released) times of rst_n low in seconds; low from the start is
    an interval beginning at or before 0. The chop state and the held a1
    reading are unknown until p4 has fallen with rst_n low, and outputs that
    depend on them read UNKNOWN. A Counter passed as tally counts, over the
    clocks whose t1 or t2 is known, each guard rule that set them.
    """
    clocks = len(cx)
    if not len(ca1) == len(ca2) == clocks:
        raise ReferenceError("comparator streams of unequal length")
    missing = [name for name in GUARDS if name not in guards]
    if missing:
        raise ReferenceError(f"guard streams missing: {', '.join(missing)}")
    if any(len(guards[name]) != clocks for name in GUARDS):
        raise ReferenceError("guard streams and comparator streams of unequal length")
    result = {name: np.full(clocks, UNKNOWN, dtype=int) for name in OUTPUTS}
    if tally is None:
        tally = Counter()

    events = reset_events(resets, clocks)
    for n in range(clocks):
        start = n * PERIOD
        events += [(start + offset, edge, n) for edge, offset in CLOCK_EDGES.items()]
        events += [(start + GUARD_EDGE, "p3_fall", n),
                   (start + READ_INSTANT["t1p"], "read_t1", n),
                   (start + READ_INSTANT["t2p"], "read_t2", n),
                   (start + READ_INSTANT["y0"], "read_y", n)]
    events.sort(key=lambda event: event[0])

    low = False
    chop = None
    sign_a1_held = sign_a2_held = None
    a1_guards = a2_guards = (None, None)
    code1 = code2 = None
    y = None

    def t1_of(n):
        return first_shift(decision(reading(cx[n], chop), sign_a1_held), a1_guards)

    def t2_of(n):
        return second_shift(decision(reading(ca1[n], chop), sign_a2_held), a2_guards, a1_guards)

    for _, kind, n in events:
        if kind == "assert":
            low = True
            code1 = code2 = 0.0
        elif kind == "release":
            low = False
        elif kind == "p2_rise":
            sign_a2_held = reading(ca2[n], chop)
            a2_guards = (int(guards["g2p"][n]), int(guards["g2n"][n]))
            y = None if code2 is None or sign_a2_held is None else code2 + sign_a2_held / 2
        elif kind == "p2_fall":
            t1, _ = t1_of(n)
            if low:
                code1 = 0.0
            elif None not in (code1, t1, y):
                code1 = code1 + t1 - y
            else:
                code1 = None
        elif kind == "p3_fall":
            a1_guards = (int(guards["g1p"][n]), int(guards["g1n"][n]))
        elif kind == "p4_fall":
            t2, _ = t2_of(n)
            if low:
                code2 = 0.0
            elif None not in (code2, code1, t2, y):
                code2 = code2 + code1 + t2 - y
            else:
                code2 = None
            sign_a1_held = reading(ca1[n], chop)
            chop = 0 if low else (None if chop is None else 1 - chop)
        elif kind == "read_t1":
            t1, rule = t1_of(n)
            if t1 is not None:
                result["t1p"][n] = int(t1 == 1)
                result["t1n"][n] = int(t1 == -1)
                if rule:
                    tally[rule] += 1
        elif kind == "read_t2":
            t2, rule = t2_of(n)
            if t2 is not None:
                result["t2p"][n] = int(t2 == 1)
                result["t2n"][n] = int(t2 == -1)
                if rule:
                    tally[rule] += 1
            if chop is not None:
                result["chop"][n] = chop
        elif kind == "read_y" and y is not None:
            for name, bit in zip(("y3", "y2", "y1", "y0"), code_bits(int(round(2 * y)))):
                result[name][n] = bit

    return result


def checked_clocks(reference):
    known = np.all([reference[name] != UNKNOWN for name in OUTPUTS], axis=0)
    return int(np.count_nonzero(known))


def levels(time, waves, clocks, vdd):
    """Logic level of every output at its read instant; UNKNOWN between levels."""
    result = {}
    for name in OUTPUTS:
        instants = np.arange(clocks) * PERIOD + READ_INSTANT[name]
        if instants[-1] > time[-1] or instants[0] < time[0]:
            raise ReferenceError(f"the run ends at {time[-1] * 1e6:.3f} us, before clock {clocks - 1} is read")
        value = np.interp(instants, time, waves[name])
        level = np.full(clocks, UNKNOWN, dtype=int)
        level[value > 0.75 * vdd] = 1
        level[value < 0.25 * vdd] = 0
        result[name] = level
    return result


def differences(reference, measured):
    """Every (clock, output, expected, measured) where a known expected value is missed."""
    found = []
    for name in OUTPUTS:
        wanted = reference[name]
        got = measured[name]
        if len(got) != len(wanted):
            raise ReferenceError(f"{name}: {len(got)} samples against {len(wanted)} expected")
        for n in np.flatnonzero((wanted != UNKNOWN) & (got != wanted)):
            found.append((int(n), name, int(wanted[n]), int(got[n])))
    found.sort()
    return found
