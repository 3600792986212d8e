import numpy as np

from ishvane.timing import DECIMATION, PERIOD, VR

SINC3_SETTLE = 3 * (DECIMATION - 1)


class MeasureError(Exception):
    pass


def sinc3(samples, decimation=DECIMATION):
    """Sinc3 decimator evaluated at every clock, so all decimation phases are seen."""
    box = np.ones(decimation) / decimation
    kernel = np.convolve(np.convolve(box, box), box)
    return np.convolve(samples, kernel)[: len(samples)]


def match_error_pct(y, x):
    """Peak of |sinc3(y) - sinc3(x delayed one clock)| over settled outputs, % of FS.

    y is the output in LSB (one reference step) and x the sampled input in
    units of VR, one value a clock, both starting when the filter starts.
    """
    y = np.asarray(y, dtype=float)
    x = np.asarray(x, dtype=float)
    if len(y) != len(x):
        raise MeasureError(f"{len(y)} output codes against {len(x)} input samples")
    if len(y) < SINC3_SETTLE + 2:
        raise MeasureError(f"{len(y)} clocks cannot settle sinc3 ({SINC3_SETTLE + 2} needed)")
    error = sinc3(y)[SINC3_SETTLE + 1:] - sinc3(x)[SINC3_SETTLE:-1]
    return 100.0 * float(np.max(np.abs(error)))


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
