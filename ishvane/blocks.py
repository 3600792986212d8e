import fcntl
import hashlib
import math
import os
import pickle
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit, minimize_scalar

from ishvane import rawfile
from ishvane.deck import ns, pwl
from ishvane.model import GUARD_THRESHOLD, Blocks, Integrator
from ishvane.timing import PERIOD, STROBE, VR

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

EDGE = 0.1e-9
SOURCE_OHMS = 50
INPUT_OHMS = 1000
VCMI = 0.5
BIAS_CURRENT = 20e-6

# the budget's linear swing, which the OTA gain deck covers
SWING = 1.1

# integrate windows, from the phase's rise to its early phase's fall
WINDOWS = {1: (15.8e-9, 30.2e-9), 2: (46.5e-9, 61.2e-9)}
SAMPLE_END_2 = 44.2e-9
INPUT_CHANGE = 40e-9
INPUT_EDGE = 0.5e-9
SELECT_CHANGE = {1: 13.5e-9, 2: 35e-9}

# integrator 1's bottom plates, timed from p2's rise to within 10% of their move
BOTTOM_PLATES = {"sampling": ("botsp", "botsn"), "dac": ("botdp", "botdn")}
SETTLED_SHARE = 0.1
# a plate that moves less than this in a phase (V) is not timed
LEAST_MOVE = 0.05
RISE_SEARCH = (-0.5e-9, 1.0e-9)

# Input x (VR), t1 and t2 of each clock. The output common modes settle from the operating
# point in the seven quiet clocks. The second half mirrors the first, so that settling, which
# is odd in the step, cannot pass for a difference between the DAC steps, and each shift starts
# from more than one residue, so that the leak is told apart.
HALF = ((0.25, 1, 0), (0.25, -1, -1), (0.25, 0, 1), (-0.5, 1, -1), (0.5, -1, 1), (-0.25, 0, 1), (0.5, 1, 0))
SEQUENCE = ((0, 0, 0),) * 7 + HALF + tuple((-x, -t1, -t2) for x, t1, t2 in HALF) + ((0, 0, 0),)
WARM_UP = 7

# a transfer fit is only trusted while both residues stay in the linear swing and the fit holds to this, VR
FIT_LIMIT = 0.01

# settling fit: phases whose step exceeds this share of VR, from where the error is below a share of the step
FIT_STEP = 0.3
FIT_FROM = 0.3
RATE_GRID = 0.05e-9

# output common mode, differential output and summing nodes, V
OPERATING_TOLERANCE = 0.1
NOISE_BAND = ("100k", "10g")
# below this the summing nodes' bias resistors raise the noise gain, so the density is held flat there
NOISE_FLAT_BELOW = 3e6
AC_FREQUENCY = 10e6

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"
# ngspice falls back to a transient operating point when every stepping fails; that is refused
LOG_FAILURES = re.compile(r"^\s*error|error:|cannot open|timestep too small|aborted|ota_gain failed|transient op", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls, environment=os.environ):
        try:
            return cls(environment.get("SIGNOFF_CORNER") or "tt",
                       float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))
        except (KeyError, ValueError) as error:
            raise BlockError(f"corner environment incomplete: {error}") from None


# running and reading decks

def run_deck(folder, name, text):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    if status.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {status.returncode}; see {log_path}")
    for line in log.splitlines():
        if LOG_FAILURES.search(line):
            raise BlockError(f"{name}: {line.strip()}")
    return log


def figures(text, names):
    """Values printed as 'name = number', each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BlockError(f"{name}: printed {len(values)} times, once expected")
        value = float(values[0])
        if not math.isfinite(value):
            raise BlockError(f"{name}: {values[0]} is not a finite number")
        found[name] = value
    return found


def bench_body(path):
    """A bench deck without its title, model library, cell includes and supply parameter."""
    lines = Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines()[1:]
    kept = [line for line in lines
            if not re.match(r"\s*\.(lib|include)\b", line, re.IGNORECASE)
            and not re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE)]
    return "\n".join(kept) + "\n"


def includes(header, netlist, integrators=False):
    lines = [f".include {header}", f".include {netlist}"]
    if integrators:
        lines.append(f".include {ROOT / 'spice/integrator.spice'}")
    return "\n".join(lines)


# OTA gain and comparator offset, from the project's own benches

def ota_gain(folder, header, netlist):
    text = f"Ishvane OTA DC gain over the output swing\n{includes(header, netlist)}\n{bench_body(ROOT / 'benches/ota_gain.sp')}"
    log = run_deck(folder, "gain", text)
    return figures(log, ("ota1_gain_db", "ota2_gain_db"))


def comparator_offset(folder, header, netlist):
    text = f"strongarm offset by slow input ramp\n{includes(header, netlist)}\n{bench_body(ROOT / 'benches/comparator.sp')}"
    log = run_deck(folder, "comparator", text)
    return figures(log, ("offset_mv",))["offset_mv"]


def references(vdd):
    """Supply, references and common modes, each reference from SOURCE_OHMS."""
    return f"""vsupply vdd 0 {vdd}
vrefp refp_source 0 {vdd / 2 + VR / 2}
vrefn refn_source 0 {vdd / 2 - VR / 2}
vcm vcm_source 0 {vdd / 2}
vcmi vcmi_source 0 {VCMI}
rrefp refp_source refp {SOURCE_OHMS}
rrefn refn_source refn {SOURCE_OHMS}
rcm vcm_source vcm {SOURCE_OHMS}
rcmi vcmi_source vcmi {SOURCE_OHMS}"""


# integrator transient

def step_wave(values, change, edge, start=0.0):
    """Level values[n] from change + (n - 1) periods on; values[0] holds from the start."""
    points = [(0.0, start + values[0])]
    for n in range(1, len(values)):
        if values[n] != values[n - 1]:
            time = (n - 1) * PERIOD + change
            points += [(time, start + values[n - 1]), (time + edge, start + values[n])]
    return pwl(points)


def select_waves(shifts, change, vdd):
    plus = [vdd if shift > 0 else 0.0 for shift in shifts]
    minus = [vdd if shift < 0 else 0.0 for shift in shifts]
    # a select changes in the clock where it acts, before that clock's integrate phase
    def wave(levels):
        points = [(0.0, levels[0])]
        for n in range(1, len(levels)):
            if levels[n] != levels[n - 1]:
                time = n * PERIOD + change
                points += [(time, levels[n - 1]), (time + EDGE, levels[n])]
        return pwl(points)
    return wave(plus), wave(minus)


def phase_source(name, start, width, vdd):
    return (f"v{name} {name}_source 0 pulse(0 {vdd} {ns(start)} {ns(EDGE)} {ns(EDGE)} {ns(width - EDGE)} {ns(PERIOD)})\n"
            f"r{name} {name}_source {name} {SOURCE_OHMS}")


def integrator_deck(header, netlist, vdd, correction=0.0):
    clocks = len(SEQUENCE)
    x = [step[0] + correction for step in SEQUENCE]
    plus1, minus1 = select_waves([step[1] for step in SEQUENCE], SELECT_CHANGE[1], vdd)
    plus2, minus2 = select_waves([step[2] for step in SEQUENCE], SELECT_CHANGE[2], vdd)
    half = [value * VR / 2 for value in x]
    phases = "\n".join(phase_source(*phase, vdd) for phase in (
        ("p1", 0.0, 12.0e-9), ("p1e", 0.0, 11.7e-9), ("s1", 12.3e-9, 15.7e-9),
        ("p2", 15.8e-9, 14.7e-9), ("p2e", 15.8e-9, 14.4e-9), ("s2", 30.8e-9, 15.2e-9),
        ("p3", 31.5e-9, 13.0e-9), ("p3e", 31.5e-9, 12.7e-9), ("p4", 46.5e-9, 15.0e-9),
        ("p4e", 46.5e-9, 14.7e-9)))
    return f"""Ishvane integrators: DAC shifts and input steps through both stages, {clocks} clocks
{includes(header, netlist, integrators=True)}
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

* supply and references, each reference from {SOURCE_OHMS} ohm
{references(vdd)}
ibias ibias 0 {BIAS_CURRENT}
xbias ibias ib1 ib2 vdd 0 bias

* differential input steps through the sense network, changed while integrator 1 integrates or holds
vinp inp_source 0 {step_wave(half, INPUT_CHANGE, INPUT_EDGE, vdd / 2)}
vinn inn_source 0 {step_wave([-value for value in half], INPUT_CHANGE, INPUT_EDGE, vdd / 2)}
rinp inp_source inp {INPUT_OHMS}
rinn inn_source inn {INPUT_OHMS}

* clock phases
{phases}

* DAC selects, changed before their integrate phase as the logic does
vt1p t1p_source 0 {plus1}
vt1n t1n_source 0 {minus1}
vt2p t2p_source 0 {plus2}
vt2n t2n_source 0 {minus2}
rt1p t1p_source t1p {SOURCE_OHMS}
rt1n t1n_source t1n {SOURCE_OHMS}
rt2p t2p_source t2p {SOURCE_OHMS}
rt2n t2n_source t2n {SOURCE_OHMS}
vchop chop_source 0 0
rchop chop_source chop {SOURCE_OHMS}

* both integrators as in the modulator, each loaded by its next stage, its comparator and its guards
xint1 p1 p1e p2 p2e t1p t1n inp inn refp refn vcm vcmi ib1 p2 p4 a1p a1n vdd 0 integrator1
xint2 p3 p3e p4 p4e t2p t2n a1p a1n refp refn vcm vcmi ib2 p4 p2 a2p a2n vdd 0 integrator2
xcmpx inp inn chop s1 cx cxb vdd 0 strongarm
xcmpa1 a1p a1n chop s2 ca1 ca1b vdd 0 strongarm
xcmpa2 a2p a2n chop s1 ca2 ca2b vdd 0 strongarm
xguardref refp refn gp gn 0 guard_reference
xg1p a1p a1n gp gn s2 g1p g1pb vdd 0 guard
xg1n a1n a1p gp gn s2 g1n g1nb vdd 0 guard
xg2p a2p a2n gp gn s1 g2p g2pb vdd 0 guard
xg2n a2n a2p gp gn s1 g2n g2nb vdd 0 guard

* both residues start from zero
.ic v(a1p)={vdd / 2} v(a1n)={vdd / 2} v(a2p)={vdd / 2} v(a2n)={vdd / 2}
.ic v(xint1.sump)={VCMI} v(xint1.sumn)={VCMI} v(xint2.sump)={VCMI} v(xint2.sumn)={VCMI}

.control
set num_threads=1
set filetype=binary
save v(a1p) v(a1n) v(a2p) v(a2n) v(inp) v(inn) v(inp_source) v(inn_source)
save v(p2) {' '.join(f'v(xint1.{node})' for plates in BOTTOM_PLATES.values() for node in plates)}
tran 0.1n {ns(clocks * PERIOD)} 0 0.1n
write integrators.raw
quit 0
.endc
.end
"""


def exponential(time, level, size, tau):
    return level + size * np.exp(-time / tau)


def tail(time, value):
    """The part of a phase where the output is within FIT_FROM of its last step from the end value."""
    error = np.abs(value - value[-1])
    above = np.flatnonzero(error > FIT_FROM * np.max(error))
    start = above[-1] + 1 if len(above) else 0
    if len(value) - start < 20:
        raise BlockError(f"settling fit: {len(value) - start} points in the tail, 20 needed")
    return time[start:], value[start:]


def fit_tail(time, value):
    """Time constant and asymptote of the exponential tail of one phase's output."""
    tail_time, tail_value = tail(time, value)
    tail_time = tail_time - tail_time[0]
    guess = (tail_value[-1], tail_value[0] - tail_value[-1], max(tail_time[-1] / 8, 1e-12))
    try:
        (level, _, tau), _ = curve_fit(exponential, tail_time, tail_value, p0=guess, maxfev=4000)
    except (RuntimeError, ValueError) as error:
        raise BlockError(f"settling fit did not converge: {error}") from None
    if not 0 < tau < tail_time[-1]:
        raise BlockError(f"settling fit gave tau = {tau:.3g} s over a {tail_time[-1]:.3g} s tail")
    return float(tau), float(level)


def settled_level(time, value, tau):
    """Asymptote of the tail with tau held, for phases too small to fit on their own."""
    tail_time, tail_value = tail(time, value)
    decay = np.exp(-(tail_time - tail_time[0]) / tau)
    design = np.column_stack([np.ones(len(decay)), decay])
    (level, _), *_ = np.linalg.lstsq(design, tail_value, rcond=None)
    return float(level)


def shortfall(step, tau, slew, window):
    """Part of a step still missing at the end of the window: slewing, then exponential settling.

    This must stay the law that the model applies, because the transfers add it back.
    """
    size = np.abs(step)
    linear = slew * tau
    slewing = np.maximum(size - linear, 0) / slew
    remaining = np.where(size <= linear, size * np.exp(-window / tau),
                         np.where(slewing >= window, size - slew * window,
                                  linear * np.exp(-(window - np.minimum(slewing, window)) / tau)))
    return np.sign(step) * remaining


def fit_settling(steps, missing, window, slew):
    """tau that, with the given slew rate, gives each phase's measured shortfall at the end of the window."""
    def cost(log_tau):
        return float(np.sum((shortfall(steps, math.exp(log_tau), slew, window) - missing) ** 2))

    result = minimize_scalar(cost, bounds=(math.log(0.05e-9), math.log(20e-9)), method="bounded")
    if not result.success:
        raise BlockError(f"settling fit failed: {result.message}")
    tau = math.exp(result.x)
    misfit = float(np.max(np.abs(shortfall(steps, tau, slew, window) - missing)))
    return tau, misfit


def peak_rate(time, value):
    grid = np.arange(time[0], time[-1], RATE_GRID)
    if len(grid) < 3:
        raise BlockError("slew: phase shorter than three grid points")
    return float(np.max(np.abs(np.diff(np.interp(grid, time, value)))) / RATE_GRID)


def phase(time, value, start, end):
    keep = (time >= start) & (time <= end)
    if keep.sum() < 20 or time[keep][0] - start > 0.2e-9 or end - time[keep][-1] > 0.2e-9:
        raise BlockError(f"transient does not cover {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    return time[keep], value[keep]


def at(time, value, instant):
    if not time[0] <= instant <= time[-1]:
        raise BlockError(f"transient does not reach {instant * 1e9:.2f} ns")
    return float(np.interp(instant, time, value))


@dataclass(frozen=True)
class Stage:
    tau: float
    slew: float
    tail_tau: float
    misfit: float
    levels: np.ndarray
    starts: np.ndarray
    steps: np.ndarray


def stage_settling(time, output, window):
    """Settled level of every integrate phase of one integrator (VR), and the tau and slew that
    reproduce each phase's shortfall at the end of its window."""
    start, end = window
    phases = [phase(time, output, n * PERIOD + start, n * PERIOD + end) for n in range(len(SEQUENCE))]

    # tail time constant from the phases that step far enough to fit on their own
    fits = {}
    for n, (phase_time, value) in enumerate(phases):
        if n >= WARM_UP and abs(value[-1] - value[0]) > FIT_STEP * VR:
            fits[n] = fit_tail(phase_time, value)
    if not fits:
        raise BlockError("no phase stepped far enough to fit its settling")
    tail_tau = max(tau for tau, _ in fits.values())

    # The warm-up clocks settle the common modes from the operating point and feed no fit,
    # and their tails can end in that settling, so each keeps the level at its window's end.
    levels = np.array([fits[n][1] if n in fits else
                       settled_level(*item, tail_tau) if n >= WARM_UP else item[1][-1]
                       for n, item in enumerate(phases)])

    # the step runs from the level held before the phase to the settled level
    measured = range(WARM_UP, len(phases))
    steps = np.array([(levels[n] - phases[n][1][0]) / VR for n in range(len(phases))])
    missing = np.array([(levels[n] - phases[n][1][-1]) / VR for n in measured])
    slew = max(peak_rate(*phases[n]) for n in measured) / VR
    tau, misfit = fit_settling(steps[WARM_UP:], missing, end - start, slew)
    starts = np.array([value[0] for _, value in phases])
    return Stage(tau, slew * VR, tail_tau, misfit, levels / VR, starts / VR, steps)


def regress(change, inputs, following, shifts, held):
    """Least-squares split of each clock's residue change into offset, input, both DAC steps, leak
    and feedthrough, the part of the next clock's input step that couples in while the stage holds.

    Returns (input_gain, dac_plus, dac_minus, leak, offset, feedthrough, largest residual) in VR.
    """
    shifts = np.asarray(shifts)
    inputs = np.asarray(inputs, dtype=float)
    step = np.asarray(following, dtype=float) - inputs
    design = np.column_stack([np.ones(len(change)), inputs, -1.0 * (shifts > 0), 1.0 * (shifts < 0), held, step])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise BlockError("the sequence cannot separate input, DAC steps, leak and feedthrough")
    coefficients, *_ = np.linalg.lstsq(design, change, rcond=None)
    offset, gain, plus, minus, leak, feedthrough = coefficients
    misfit = float(np.max(np.abs(design @ coefficients - change)))
    for name, value in (("input gain", gain), ("DAC +1 step", plus), ("DAC -1 step", minus)):
        if not 0.5 < value < 1.5:
            raise BlockError(f"{name} of {value:.4f} VR is not a working integrator's")
    return float(gain), float(plus), float(minus), float(leak), float(offset), float(feedthrough), misfit


@dataclass(frozen=True)
class Transfer:
    tau: float
    slew: float
    input_gain: float
    dac_plus: float
    dac_minus: float
    leak: float
    drift: float
    feedthrough: float
    tail_tau: float
    misfit: float
    transfer_misfit: float
    peak: float


class NonlinearTransfer(BlockError):
    def __init__(self, message, transfers):
        super().__init__(message)
        self.transfers = transfers


def check_linear(results):
    for k, transfer in enumerate(results, start=1):
        if transfer.peak > SWING or transfer.transfer_misfit > FIT_LIMIT:
            raise NonlinearTransfer(
                f"integrator {k}: residue reached {transfer.peak:.3f} VR and the clock-to-clock fit missed by "
                f"{transfer.transfer_misfit:.4f} VR, beyond {SWING} VR or {FIT_LIMIT} VR", results)


def integrator_transfer(folder, header, netlist, vdd, correction=0.0):
    """Transfers of both integrators and the x comparator's pin error, with correction (VR) added to every input."""
    run_deck(folder, "integrators", integrator_deck(header, netlist, vdd, correction))
    path = Path(folder) / "integrators.raw"
    results = transfers(path, correction)
    check_linear(results)
    return results, pin_error(path, correction)


def differential(path, *pairs):
    """Time and the differential voltage of each (plus, minus) node pair of a raw file."""
    try:
        waves = rawfile.read(path)
        voltage = lambda node: rawfile.signal(waves, f"v({node})")
        return (rawfile.signal(waves, "time"), *(voltage(plus) - voltage(minus) for plus, minus in pairs))
    except rawfile.RawFileError as error:
        raise BlockError(str(error)) from None


@dataclass(frozen=True)
class PinError:
    offset: float
    gain: float
    least: float
    most: float


def pin_error(path, correction=0.0):
    """What the x comparator reads on the input pins less the source, at the s1 strobe of each measured clock.

    The sampling switch has just opened and its charge is still leaving through the 1 kOhm
    source, which the chopper behind the pins cannot remove. A line through the errors against
    the source gives the error at zero input (offset) and its share of the input (gain), in VR.
    """
    time, pins, source = differential(path, ("inp", "inn"), ("inp_source", "inn_source"))

    instants = [n * PERIOD + STROBE["s1"] for n in range(WARM_UP, len(SEQUENCE))]
    inputs = np.array([at(time, source, instant) for instant in instants]) / VR
    errors = np.array([at(time, pins - source, instant) for instant in instants]) / VR
    expected = np.array([step[0] + correction for step in SEQUENCE[WARM_UP:]])
    if np.max(np.abs(inputs - expected)) > 1e-4:
        raise BlockError("the input source at the x strobe does not follow the input sequence")
    design = np.column_stack([np.ones(len(inputs)), inputs])
    (offset, gain), *_ = np.linalg.lstsq(design, errors, rcond=None)
    return PinError(float(offset), float(gain), float(errors.min()), float(errors.max()))


@dataclass(frozen=True)
class BottomDelays:
    sampling: float
    dac: float

    @property
    def lag(self):
        return self.dac - self.sampling


def rise_instant(time, clock, start):
    """Where a phase crosses half its swing on the way up, searched about its nominal start."""
    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low < 0.5:
        raise BlockError(f"phase swings {high - low:.3f} V only")
    keep = np.flatnonzero((time >= start + RISE_SEARCH[0]) & (time <= start + RISE_SEARCH[1]))
    above = np.flatnonzero(clock[keep] > (low + high) / 2)
    if not len(above) or above[0] == 0:
        raise BlockError(f"no rise near {start * 1e9:.2f} ns")
    k = keep[above[0]]
    half = (low + high) / 2
    return float(time[k - 1] + (time[k] - time[k - 1]) * (half - clock[k - 1]) / (clock[k] - clock[k - 1]))


def settling_time(time, value, start, end):
    """Time from start until value stays within SETTLED_SHARE of its move to its level at end,
    or None for a move below LEAST_MOVE."""
    initial, final = at(time, value, start), at(time, value, end)
    move = abs(final - initial)
    if move < LEAST_MOVE:
        return None
    keep = np.flatnonzero((time >= start) & (time <= end))
    excess = np.abs(value[keep] - final) - SETTLED_SHARE * move
    outside = np.flatnonzero(excess > 0)
    if not len(outside):
        return 0.0
    k = outside[-1]
    if k + 1 >= len(keep):
        raise BlockError(f"a bottom plate has not settled by {end * 1e9:.2f} ns")
    before, after = keep[k], keep[k + 1]
    crossing = time[before] + (time[after] - time[before]) * excess[k] / (excess[k] - excess[k + 1])
    return float(crossing - start)


def bottom_delays(path):
    """Slowest delay from p2's rise to a sampling and to a DAC bottom plate of integrator 1 settling
    within 10% of its move, over the measured clocks."""
    try:
        waves = rawfile.read(path)
        time = rawfile.signal(waves, "time")
        clock = rawfile.signal(waves, "v(p2)")
        plates = {group: [rawfile.signal(waves, f"v(xint1.{node})") for node in nodes]
                  for group, nodes in BOTTOM_PLATES.items()}
    except rawfile.RawFileError as error:
        raise BlockError(str(error)) from None

    delays = {group: [] for group in BOTTOM_PLATES}
    for n in range(WARM_UP, len(SEQUENCE)):
        start = rise_instant(time, clock, n * PERIOD + WINDOWS[1][0])
        end = n * PERIOD + WINDOWS[1][1]
        for group, values in plates.items():
            for value in values:
                delay = settling_time(time, value, start, end)
                if delay is not None:
                    delays[group].append(delay)
    for group, found in delays.items():
        if not found:
            raise BlockError(f"no {group} bottom plate moved by {LEAST_MOVE} V in an integrate phase")
    return BottomDelays(max(delays["sampling"]), max(delays["dac"]))


def transfers(path, correction=0.0):
    time, a1, a2 = differential(path, ("a1p", "a1n"), ("a2p", "a2n"))

    first = stage_settling(time, a1, WINDOWS[1])
    second = stage_settling(time, a2, WINDOWS[2])
    x = np.array([step[0] + correction for step in SEQUENCE], dtype=float)
    t1 = np.array([step[1] for step in SEQUENCE])
    t2 = np.array([step[2] for step in SEQUENCE])
    sampled = np.array([at(time, a1, n * PERIOD + SAMPLE_END_2) for n in range(len(SEQUENCE))]) / VR

    # The last clock is quiet and only gives the start and next input of the one before. Each clock's change runs
    # from one integrate phase's start to the next, so that what the residue picks up while held
    # counts too, and the model's own shortfall is added back, so that it is not counted twice.
    measured = slice(WARM_UP, len(SEQUENCE) - 1)
    results = []
    for k, (stage, inputs, shifts) in enumerate(((first, x, t1), (second, sampled, t2)), start=1):
        window = WINDOWS[k][1] - WINDOWS[k][0]
        settling = shortfall(stage.steps, stage.tau, stage.slew / VR, window)
        change = (np.diff(stage.starts) + settling[:-1])[measured]
        following = inputs[WARM_UP + 1:len(SEQUENCE)]
        gain, plus, minus, leak, drift, feedthrough, misfit = regress(
            change, inputs[measured], following, shifts[measured], stage.starts[measured])
        peak = float(max(np.max(np.abs(stage.starts)), np.max(np.abs(stage.levels))))
        results.append(Transfer(stage.tau, stage.slew, gain, plus, minus, leak, drift, feedthrough,
                                stage.tail_tau, stage.misfit, misfit, peak))
    return tuple(results)


# capacitors, feedback factor and OTA noise

# cell, spare capacitor array with its substrate pins, bias
NOISE_STAGES = {1: ("integrator1", ("caps1", " 0"), "ib1"), 2: ("integrator2", ("caps2", ""), "ib2")}
CAPACITORS = ("cs", "cd", "ci")


def noise_deck(header, netlist, vdd):
    stages = []
    for k, (cell, (caps, substrate), bias) in NOISE_STAGES.items():
        stages.append(f"""
* integrator {k} integrating: p{2 * k} high, its cmfb refreshing, no shift
xint{k} 0 0 vdd vdd 0 0 sig{k}p sig{k}n refp refn vcm vcmi {bias} vdd 0 o{k}p o{k}n vdd 0 {cell}
xrs{k}p xint{k}.sump vcmi 0 sky130_fd_pr__res_high_po_0p35 L=500 mult=1
xrs{k}n xint{k}.sumn vcmi 0 sky130_fd_pr__res_high_po_0p35 L=500 mult=1
vcb{k} cb{k} 0 0.8
bsv{k} xint{k}.xota.vctrl 0 i = 1e-9*(v(xint{k}.xota.vctrl) - v(cb{k}) - 100*((v(o{k}p) + v(o{k}n))/2 - v(vcm)))
rsig{k}p vcm sig{k}p {INPUT_OHMS}
rsig{k}n vcm sig{k}n {INPUT_OHMS}
iout{k}p 0 o{k}p dc 0 ac 0.5
iout{k}n 0 o{k}n dc 0 ac 0.5 180
* each capacitor of a spare {caps} array from its own source
vcs{k} cs{k}_source 0 dc 0 ac 1
vcd{k} cd{k}_source 0 dc 0 ac 1
vci{k} ci{k}_source 0 dc 0 ac 1
rcs{k} cs{k}_source cs{k} {SOURCE_OHMS}
rcd{k} cd{k}_source cd{k} {SOURCE_OHMS}
rci{k} ci{k}_source ci{k} {SOURCE_OHMS}
xcaps{k} cs{k} 0 0 0 cd{k} 0 0 0 ci{k} 0 0 0{substrate} {caps}""")
    ac_lines = []
    for k in NOISE_STAGES:
        ac_lines.append(f"let beta{k} = 1/real((v(o{k}p) - v(o{k}n))/(v(xint{k}.sump) - v(xint{k}.sumn)))")
        ac_lines.append(f"echo feedback{k} = $&beta{k}")
        for name in CAPACITORS:
            ac_lines.append(f"let {name}{k} = -imag(i(v{name}{k}))/(2*pi*{AC_FREQUENCY:g})")
            ac_lines.append(f"echo {name}{k} = $&{name}{k}")
    noise_text = ""
    for k in NOISE_STAGES:
        noise_text += f"""noise v(o{k}p, o{k}n) vnoise dec 20 {NOISE_BAND[0]} {NOISE_BAND[1]} 1
setplot noise{2 * k - 1}
write noise{k}.raw all
"""
    ac_text = "\n".join(ac_lines)
    op_text = "\n".join(
        f"let op_cm{k} = (v(o{k}p) + v(o{k}n))/2 - v(vcm)\necho op_cm{k} = $&op_cm{k}\n"
        f"let op_out{k} = v(o{k}p) - v(o{k}n)\necho op_out{k} = $&op_out{k}\n"
        f"let op_sum{k} = (v(xint{k}.sump) + v(xint{k}.sumn))/2 - {VCMI}\necho op_sum{k} = $&op_sum{k}"
        for k in NOISE_STAGES)
    return f"""Ishvane integrators in their integrate configuration: capacitors, feedback factor and OTA noise
{includes(header, netlist, integrators=True)}
* KLU breaks .noise
.options sparse

{references(vdd)}
vnoise vnoise_node 0 dc 0 ac 1
rnoise vnoise_node 0 1k
ibias ibias 0 {BIAS_CURRENT}
xbias ibias ib1 ib2 vdd 0 bias
{''.join(stages)}

.control
set num_threads=1
set filetype=binary
op
{op_text}
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
{ac_text}
alter iout1p acmag=0
alter iout1n acmag=0
alter iout2p acmag=0
alter iout2n acmag=0
{noise_text}
quit 0
.endc
.end
"""


def ota_noise(path, stage):
    """rms differential output noise of the OTA's own devices, summed in power over the band."""
    try:
        waves = rawfile.read(path)
    except rawfile.RawFileError as error:
        raise BlockError(str(error)) from None
    frequency = rawfile.signal(waves, "frequency")
    names = [name for name in waves if name.startswith("onoise")]
    # a device's total is the entry whose name begins each of its parts' names
    devices = [name for name in names if f"xint{stage}.xota." in name
               and any(other.startswith(name + "_") or other.startswith(name + ".") for other in names)]
    if not devices:
        raise BlockError(f"noise run {stage} lists no device of the OTA")
    density = sum(waves[name] ** 2 for name in devices)
    flat = frequency <= NOISE_FLAT_BELOW
    if not flat.any() or flat.all():
        raise BlockError(f"noise run {stage} does not reach {NOISE_FLAT_BELOW:g} Hz from both sides")
    held = density[flat][-1]
    density = np.where(flat, held, density)
    power = held * frequency[0] + float(np.trapezoid(density, frequency))
    if not math.isfinite(power) or power <= 0:
        raise BlockError(f"noise run {stage}: OTA noise of {power} V^2")
    return math.sqrt(power)


@dataclass(frozen=True)
class Network:
    feedback: float
    sampling: float
    capacitors: dict
    ota_noise: float


def networks(folder, header, netlist, vdd):
    log = run_deck(folder, "noise", noise_deck(header, netlist, vdd))
    names = [f"feedback{k}" for k in NOISE_STAGES] + [f"{c}{k}" for k in NOISE_STAGES for c in CAPACITORS]
    values = figures(log, names)
    operating = figures(log, [f"op_{name}{k}" for k in NOISE_STAGES for name in ("cm", "out", "sum")])
    if max(abs(value) for value in operating.values()) > OPERATING_TOLERANCE:
        raise BlockError(f"integrate configuration off its operating point: {operating}")
    result = {}
    for k in NOISE_STAGES:
        capacitors = {name: values[f"{name}{k}"] for name in CAPACITORS}
        if not all(1e-14 < value < 1e-11 for value in capacitors.values()):
            raise BlockError(f"integrator {k} capacitors out of range: {capacitors}")
        feedback = values[f"feedback{k}"]
        if not 0.05 < feedback < capacitors["ci"] / sum(capacitors.values()) * 1.02:
            raise BlockError(f"integrator {k} feedback factor {feedback:.4f} does not fit its capacitors")
        result[k] = Network(feedback, capacitors["cs"], capacitors, ota_noise(Path(folder) / f"noise{k}.raw", k))
    return result


def ktc_noise(capacitance, temp):
    """rms input noise a sample, differential, over the whole Nyquist band (8kT/C)."""
    return math.sqrt(8 * BOLTZMANN * (temp + KELVIN) / capacitance)


# the corner's blocks

def characterize(folder, header, netlist, corner):
    folder = Path(folder)
    gains = ota_gain(folder, header, netlist)
    offset_mv = comparator_offset(folder, header, netlist)
    transfers, pins = integrator_transfer(folder, header, netlist, corner.vdd)
    network = networks(folder, header, netlist, corner.vdd)

    stages = []
    for k, transfer in enumerate(transfers, start=1):
        noise = math.hypot(ktc_noise(network[k].sampling, corner.temp),
                           network[k].ota_noise / transfer.input_gain)
        stages.append(Integrator(
            gain=10 ** (gains[f"ota{k}_gain_db"] / 20),
            sampled=(network[k].capacitors["cs"] + network[k].capacitors["cd"]) / network[k].capacitors["ci"],
            tau=transfer.tau,
            slew=transfer.slew,
            window=WINDOWS[k][1] - WINDOWS[k][0],
            dac_plus=transfer.dac_plus,
            dac_minus=transfer.dac_minus,
            input_gain=transfer.input_gain,
            drift=transfer.drift,
            feedthrough=transfer.feedthrough,
            noise=noise / VR,
            swing=SWING,
        ))
    offset = offset_mv * 1e-3 / VR
    delays = bottom_delays(folder / "integrators.raw")
    details = {"transfers": transfers, "pins": pins, "networks": network, "gains_db": gains, "offset_mv": offset_mv,
               "bottom_delays": delays}
    # no guard block bench feeds the model yet, so the guards sit at the nominal threshold with no offset
    blocks = Blocks(stages[0], stages[1], (offset, offset, offset), guard_threshold=GUARD_THRESHOLD, x_error=pins.offset)
    return blocks, details


# the model and agreement benches characterize the same blocks at each corner; the first of
# them to get here runs the block benches, and the other waits for it and takes its result
SHARED = ROOT / "build" / "blocks_shared"
SOURCES = ("ishvane/*.py", "benches/*", "spice/*")


def inputs_key(header, netlist, corner):
    """A digest of all that the block benches read: this corner, its models and cells, and the
    project's deck and measurement sources. Comment lines are left out, since signoff heads
    each bench's copy of the cells with that bench's name."""
    digest = hashlib.sha256(repr(corner).encode())
    for path in (header, netlist):
        text = Path(path).read_text(errors="replace")
        digest.update("".join(line for line in text.splitlines(True) if not line.startswith("*")).encode())
    for pattern in SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            digest.update(path.name.encode() + path.read_bytes())
    return digest.hexdigest()[:24]


def characterize_shared(folder, header, netlist, corner):
    """characterize(), run once for each set of inputs and kept in build/blocks_shared; a later
    caller gets a copy of the files that the block benches wrote, and a note that says so."""
    folder = Path(folder)
    SHARED.mkdir(parents=True, exist_ok=True)
    key = inputs_key(header, netlist, corner)
    kept = SHARED / key
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / "result.pickle").exists():
            source, written, blocks, details = pickle.loads((kept / "result.pickle").read_bytes())
            for name in written:
                shutil.copy2(kept / name, folder / name)
            (folder / "blocks_from.txt").write_text(
                f"the block benches ran in {source}; these are copies of their files (inputs {key})\n")
            return blocks, details
        before = {path.name for path in folder.iterdir()}
        blocks, details = characterize(folder, header, netlist, corner)
        written = sorted(path.name for path in folder.iterdir() if path.is_file() and path.name not in before)
        shutil.rmtree(kept, ignore_errors=True)
        kept.mkdir()
        for name in written:
            shutil.copy2(folder / name, kept / name)
        (kept / "result.pickle").write_bytes(pickle.dumps((str(folder.resolve()), written, blocks, details)))
        return blocks, details


def measure(folder, header, netlist, corner):
    return characterize_shared(folder, header, netlist, corner)[0]
