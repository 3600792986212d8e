import numpy as np

from ishvane import difference
from ishvane.timing import DECIMATION, DECISION_READ, PERIOD, STROBE, VR

SINC3_SETTLE = 3 * (DECIMATION - 1)


class MeasureError(Exception):
    pass


def sinc3(samples, decimation=DECIMATION):
    """Sinc3 decimator evaluated at every clock, so all decimation phases are seen."""
    box = np.ones(decimation) / decimation
    kernel = np.convolve(np.convolve(box, box), box)
    return np.convolve(samples, kernel)[: len(samples)]


def decimated_errors(y, x):
    """sinc3(y) - sinc3(x delayed one clock) over the settled outputs."""
    y = np.asarray(y, dtype=float)
    x = np.asarray(x, dtype=float)
    if len(y) != len(x):
        raise MeasureError(f"{len(y)} output codes against {len(x)} input samples")
    if len(y) < SINC3_SETTLE + 2:
        raise MeasureError(f"{len(y)} clocks cannot settle sinc3 ({SINC3_SETTLE + 2} needed)")
    return sinc3(y)[SINC3_SETTLE + 1:] - sinc3(x)[SINC3_SETTLE:-1]


def match_error_pct(y, x):
    """Peak of |sinc3(y) - sinc3(x delayed one clock)| over settled outputs, % of FS.

    y is the output in LSB (one reference step) and x the sampled input in
    units of VR, one value a clock, both starting when the filter starts.
    """
    return 100.0 * float(np.max(np.abs(decimated_errors(y, x))))


def mean_error_pct(y, x):
    """Mean of the settled decimated error, % of FS, for DC inputs."""
    return 100.0 * float(np.mean(decimated_errors(y, x)))


def mean_decimated(y):
    """Mean of the settled sinc3 outputs, every clock, in the units of y."""
    y = np.asarray(y, dtype=float)
    if len(y) < SINC3_SETTLE + 1:
        raise MeasureError(f"{len(y)} clocks cannot settle sinc3 ({SINC3_SETTLE + 1} needed)")
    return float(np.mean(sinc3(y)[SINC3_SETTLE:]))


def at(time, wave, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, wave)


def clock_instants(start_clock, clocks, offset):
    return (start_clock + np.arange(clocks)) * PERIOD + offset


def codes(time, bits, instants, vdd):
    """Two's-complement code from bit waveforms, most significant first."""
    levels = [at(time, wave, instants) for wave in bits]
    for level in levels:
        if np.any(np.abs(level - vdd / 2) < 0.25 * vdd):
            raise MeasureError("a code bit is between logic levels when read")
    width = len(bits)
    value = np.zeros(len(instants))
    for index, level in enumerate(levels):
        weight = 2 ** (width - 1 - index)
        value += (-weight if index == 0 else weight) * (level > vdd / 2)
    return value


def residue_pct(time, plus, minus, instants):
    return 100.0 * float(np.max(np.abs(at(time, plus - minus, instants)))) / VR


def mean_power(time, window, supplies):
    """Mean power delivered by (voltage, branch current) pairs over a window.

    ngspice counts a source's branch current into its positive node, so the
    delivered power is -v * i.
    """
    start, stop = window
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("the power window lies outside the simulated time")
    inside = (time >= start) & (time <= stop)
    total = 0.0
    for voltage, current in supplies:
        power = -np.asarray(voltage) * np.asarray(current)
        total += np.trapezoid(power[inside], time[inside])
    return total / (time[inside][-1] - time[inside][0])


def crossings(time, wave, level):
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def select_lead(time, selects, level, phase_starts, phase_length):
    """Least lead of the last DAC-select change ahead of its integrate phase.

    For each phase start, the last change of any select inside the period
    that ends with that phase counts; a positive lead means it came before.
    """
    changes = np.sort(np.concatenate([crossings(time, wave, level) for wave in selects]))
    if len(changes) == 0:
        raise MeasureError("no DAC select changed during the run")
    leads = []
    for start in phase_starts:
        end = start + phase_length
        inside = changes[(changes > end - PERIOD) & (changes <= end)]
        if len(inside):
            leads.append(start - inside[-1])
    if not leads:
        raise MeasureError("no DAC select changed inside any measured period")
    return float(min(leads))


def decide(p, q):
    """The decision rule of the difference equations, over arrays of inputs."""
    polarity = lambda value: np.where(np.asarray(value) > 0, 1, -1)
    return np.vectorize(difference.decide, otypes=[int])(polarity(p), polarity(q))


def shifts(time, plus, minus, instants, vdd):
    """Three-level shift from the two DAC selects; nan where both are high."""
    high = []
    for wave in (plus, minus):
        level = at(time, wave, instants)
        if np.any(np.abs(level - vdd / 2) < 0.25 * vdd):
            raise MeasureError("a DAC select is between logic levels when read")
        high.append(level > vdd / 2)
    value = high[0].astype(float) - high[1].astype(float)
    value[high[0] & high[1]] = np.nan
    return value


# overrange guards of both residues, differential volts
GUARD_THRESHOLD = 0.9 * VR


def guarded(value, threshold, margin):
    """Shift that a pair of guards gives a residue; nan within the margin of either threshold."""
    value = np.asarray(value, dtype=float)
    shift = np.where(value > threshold, 1.0, np.where(value < -threshold, -1.0, 0.0))
    return np.where(np.abs(np.abs(value) - threshold) < margin, np.nan, shift)


def wrong_decisions(x, a1_before, a1, a2, t1, t2, threshold=0.05, guard=GUARD_THRESHOLD):
    """Clocks where t1 or t2 disagrees with the comparators' and guards' inputs.

    Where dec() gives 0, the shift must be the guards' on the residue (t1
    from a1 held, t2 from a2 unless the a1 guard of the opposite sign fires).
    Each decision is judged only where both of its inputs exceed the
    threshold in volts and no guard it depends on lies within the threshold
    of its own; a shift with both selects high is always wrong. Returns the
    wrong clocks and the decisions judged.
    """
    arrays = [np.asarray(value, dtype=float) for value in (x, a1_before, a1, a2, t1, t2)]
    if len({len(value) for value in arrays}) != 1:
        raise MeasureError("decision records of unequal length")
    x, a1_before, a1, a2, t1, t2 = arrays

    expected1 = decide(x, a1_before).astype(float)
    expected1 = np.where(expected1 == 0, guarded(a1_before, guard, threshold), expected1)

    expected2 = decide(a1, a2).astype(float)
    shift2 = guarded(a2, guard, threshold)
    shift1 = guarded(a1, guard, threshold)
    opposite = np.where(np.isnan(shift1) & (shift2 != 0), np.nan, (shift1 == -shift2) & (shift2 != 0))
    shift2 = np.where(np.isnan(opposite), np.nan, np.where(opposite == 1, 0.0, shift2))
    expected2 = np.where(expected2 == 0, shift2, expected2)

    judged1 = (np.abs(x) > threshold) & (np.abs(a1_before) > threshold) & ~np.isnan(expected1)
    judged2 = (np.abs(a1) > threshold) & (np.abs(a2) > threshold) & ~np.isnan(expected2)
    wrong1 = np.isnan(t1) | (judged1 & (t1 != expected1))
    wrong2 = np.isnan(t2) | (judged2 & (t2 != expected2))
    return int(np.count_nonzero(wrong1 | wrong2)), int(np.count_nonzero(judged1) + np.count_nonzero(judged2))


def decision_record(time, node, first_clock, clocks, vdd):
    """Comparator inputs and decoded shifts of clocks first_clock onwards."""
    strobe = lambda clock, name: clock_instants(clock, clocks, STROBE[name])
    read = lambda name: clock_instants(first_clock, clocks, DECISION_READ[name])
    a1 = node("xmod.a1p") - node("xmod.a1n")
    a2 = node("xmod.a2p") - node("xmod.a2n")
    return (
        at(time, node("inp") - node("inn"), strobe(first_clock, "s1")),
        at(time, a1, strobe(first_clock - 1, "s2")),
        at(time, a1, strobe(first_clock, "s2")),
        at(time, a2, strobe(first_clock, "s1")),
        shifts(time, node("xmod.t1p"), node("xmod.t1n"), read("t1"), vdd),
        shifts(time, node("xmod.t2p"), node("xmod.t2n"), read("t2"), vdd),
    )
