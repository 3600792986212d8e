import dataclasses
import json
import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from ishvane.difference import NO_GUARDS, guard_readings, guarded_t2
from ishvane.timing import VR

POINTS = 16384
BAND_BINS = 256
SPAN = 1.1
FULL_SCALE = 1.0
GUARD_THRESHOLD = 0.9


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Integrator:
    gain: float = math.inf  # OTA DC gain, least over the output swing
    sampled: float = 2.0  # (CS + CD) / CI, the charge reset every clock
    tau: float = 0.0  # closed-loop settling time constant of the integrate phase, s
    slew: float = math.inf  # differential output slew rate, V/s
    window: float = 14.4e-9  # integrate phase, s
    dac_plus: float = 1.0  # settled residue change for a shift of +1, VR
    dac_minus: float = 1.0  # the same for -1, as a positive number
    input_gain: float = 1.0  # settled charge-transfer gain of the input
    drift: float = 0.0  # residue change a clock with no input and no shift, VR
    feedthrough: float = 0.0  # residue change per VR of input change while the integrator holds
    noise: float = 0.0  # input-referred rms a sample, VR (kT/C and the .noise estimate of the OTA)
    swing: float = math.inf  # OTA output limit, VR

    def __post_init__(self):
        for name, value in dataclasses.asdict(self).items():
            if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
                raise ModelError(f"integrator {name} is not a number: {value!r}")
        positive = ("gain", "sampled", "slew", "window", "dac_plus", "dac_minus", "input_gain", "swing")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ModelError(f"integrator {name} must be positive, not {getattr(self, name)}")
        if abs(self.feedthrough) >= 0.1:
            raise ModelError(f"integrator feedthrough of {self.feedthrough} is not a parasitic coupling")
        for name in ("tau", "noise"):
            if getattr(self, name) < 0 or math.isinf(getattr(self, name)):
                raise ModelError(f"integrator {name} must be finite and not negative")

    @property
    def leak(self):
        """Share of the held residue lost a clock.

        The summing node ends each transfer at -a/A, and CS and CD are reset in
        the next sampling phase with that error still on them, so a charge of
        (CS + CD) a/A leaves the island every clock while CI and the parasitic
        capacitance keep theirs. The 1/(A beta) of the feedback factor is the
        gain error of the transfer instead, which input_gain and the DAC steps
        carry as measured.
        """
        return self.sampled / self.gain

    def shortfall(self, step):
        """Part of a step (in VR) still missing from the OTA output at the end of the window.

        A step larger than slew * tau slews until the rest is slew * tau and
        then settles exponentially; a smaller one settles linearly all along.
        """
        size = abs(step)
        slew = self.slew / VR
        if math.isinf(slew):
            remaining = size * math.exp(-self.window / self.tau) if self.tau > 0 else 0.0
        elif self.tau == 0:
            remaining = max(0.0, size - slew * self.window)
        else:
            linear = slew * self.tau
            if size <= linear:
                remaining = size * math.exp(-self.window / self.tau)
            else:
                slewing = (size - linear) / slew
                if slewing >= self.window:
                    remaining = size - slew * self.window
                else:
                    remaining = linear * math.exp(-(self.window - slewing) / self.tau)
        return math.copysign(remaining, step)

    def dac(self, shift):
        if shift > 0:
            return shift * self.dac_plus
        return shift * self.dac_minus

    def integrate(self, residue, value, shift, noise, limit, previous):
        # the leak acts on what the OTA held; the code behind it keeps its value, and
        # the input's move from previous to value couples in while the OTA holds
        held = residue * (1.0 - self.leak) + self.feedthrough * (value - previous)
        charge = self.input_gain * (value + noise) + self.drift
        step = charge - self.dac(shift)

        # summed in the order of the difference equations, so that ideal blocks
        # give the same floating-point residues as difference.run
        residue = held + charge - self.dac(shift) - self.shortfall(step)
        return min(max(residue, -limit), limit)


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Blocks:
    first: Integrator = Integrator()
    second: Integrator = Integrator()
    offsets: tuple = (0.0, 0.0, 0.0)  # x, a1 and a2 comparators, chopped, VR
    guard_threshold: float = NO_GUARDS  # each guard compares its residue with plus or minus this, VR
    guard_offsets: tuple = (0.0, 0.0, 0.0, 0.0)  # a1 plus, a1 minus, a2 plus, a2 minus, added to the residue, VR
    x_error: float = 0.0  # error of the input pins at the x strobe, where chopping cannot reach it, VR

    def __post_init__(self):
        if len(self.offsets) != 3:
            raise ModelError(f"three comparator offsets are needed, not {len(self.offsets)}")
        for offset in self.offsets:
            if not _finite(offset):
                raise ModelError(f"comparator offset is not a finite number: {offset!r}")
        if len(self.guard_offsets) != 4:
            raise ModelError(f"four guard offsets are needed, not {len(self.guard_offsets)}")
        for offset in self.guard_offsets:
            if not _finite(offset):
                raise ModelError(f"guard offset is not a finite number: {offset!r}")
        threshold = self.guard_threshold
        if isinstance(threshold, bool) or not isinstance(threshold, (int, float)) or not threshold > 0:
            raise ModelError(f"guard threshold must be positive, not {threshold!r}")
        if not _finite(self.x_error) or abs(self.x_error) >= 0.05:
            raise ModelError(f"x comparator error of {self.x_error!r} VR is not an injection error")


IDEAL = Blocks()
GUARDED = Blocks(guard_threshold=GUARD_THRESHOLD)


class Record(NamedTuple):
    """Per-clock values at the end of each clock, in VR (codes and y in LSB).

    a2 and d2 are the values held for the next clock's quantizer, as in
    difference.run. Without shifting, d1 and d2 stay zero and the residues
    are the whole integrator states.
    """

    y: np.ndarray
    a1: np.ndarray
    a2: np.ndarray
    d1: np.ndarray
    d2: np.ndarray
    t1: np.ndarray
    t2: np.ndarray


def polarity(value):
    return 1 if value > 0 else -1


def decide(p, q):
    return int(p == q == 1) - int(p == q == -1)


def level(value):
    """Mid-rise quantizer of the conventional loop, with the 4-bit Y range."""
    return min(max(math.floor(value) + 0.5, -3.5), 3.5)


def read(quantizer, value, offset, chop):
    """A comparator whose inputs are swapped and output inverted while chop is -1."""
    return chop * quantizer(chop * value + offset)


def simulate(x, blocks=IDEAL, shifting=True, chopped=True, seed=1):
    """Run the modulator on x, one sample in VR a clock.

    With shifting disabled, the same two integrators form a conventional
    second-order loop. Each OTA holds its whole state (there are no codes)
    and is clipped at the 1.1 VR span, and the quantizer reads a2 with the
    levels of Y (half-LSB steps) and feeds y back through each integrator's
    DAC. The states of that loop reach |x| + 1 and |x| + 1.5 VR, so it clips
    even at small inputs.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) == 0 or not np.all(np.isfinite(x)):
        raise ModelError("the input must be a non-empty one-dimensional finite record")
    first, second = blocks.first, blocks.second
    offset_x, offset_a1, offset_a2 = blocks.offsets
    threshold, guard_offsets = blocks.guard_threshold, blocks.guard_offsets
    count = len(x)

    # noise of each integrator input, drawn up front so that a seed fixes the run
    generator = np.random.default_rng(seed)
    noise1 = first.noise * generator.standard_normal(count)
    noise2 = second.noise * generator.standard_normal(count)

    limit1 = first.swing if shifting else min(first.swing, SPAN)
    limit2 = second.swing if shifting else min(second.swing, SPAN)

    record = Record(*(np.zeros(count) for _ in Record._fields))
    a1 = a2 = 0.0
    # the input is present before the record starts, so the first clock sees no step
    x_held = x[0]
    code1 = code2 = 0.0
    sign_a1_held = -1
    guard_a1_held = (False, False)
    chop = 1

    for n in range(count):
        chop = -chop if chopped else 1

        if shifting:
            sign_x = read(polarity, x[n] + blocks.x_error, offset_x, chop)
            sign_a2 = read(polarity, a2, offset_a2, chop)
            guard_a2 = guard_readings(a2, threshold, guard_offsets[2:])

            # quantizer
            y = code2 + sign_a2 / 2

            # integrator 1, guarded by the a1 guards read with the held s(a1)
            t1 = decide(sign_x, sign_a1_held)
            if t1 == 0:
                t1 = int(guard_a1_held[0]) - int(guard_a1_held[1])
            a1_held = a1
            a1 = first.integrate(a1, x[n], t1, noise1[n], limit1, x_held)
            code1 = code1 + t1 - y
            sign_a1 = read(polarity, a1, offset_a1, chop)
            guard_a1 = guard_readings(a1, threshold, guard_offsets[:2])

            # integrator 2
            t2 = guarded_t2(decide(sign_a1, sign_a2), guard_a2, guard_a1)
            a2 = second.integrate(a2, a1, t2, noise2[n], limit2, a1_held)
            code2 = code2 + code1 + t2 - y
            sign_a1_held = sign_a1
            guard_a1_held = guard_a1
        else:
            # conventional loop
            y = read(level, a2, offset_a2, chop)
            t1 = t2 = 0
            a1_held = a1
            a1 = first.integrate(a1, x[n], y, noise1[n], limit1, x_held)
            a2 = second.integrate(a2, a1, y, noise2[n], limit2, a1_held)

        x_held = x[n]
        record.y[n] = y
        record.a1[n] = a1
        record.a2[n] = a2
        record.d1[n] = code1
        record.d2[n] = code2
        record.t1[n] = t1
        record.t2[n] = t2

    return record


def tone(level_dbfs, bin, points=POINTS):
    """Coherent sine of level_dbfs (full scale is a peak of one VR), in VR."""
    if not 0 < bin < points / 2:
        raise ModelError(f"bin {bin} is not between DC and Nyquist of {points} points")
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * bin * np.arange(points) / points)


# Signal is the tone's bin and one each side, the Hann main lobe of a coherent tone.
# Noise is bins 2 to 256 without those three, scaled up to the 256 bins of the band,
# because bins 0 and 1 hold DC and its Hann leakage and are never counted.
FIRST_NOISE_BIN = 2
LOBE = 1


def sndr_db(y, bin):
    y = np.asarray(y, dtype=float)
    if y.shape != (POINTS,):
        raise ModelError(f"SNDR needs {POINTS} output samples, not {y.shape}")
    if not np.all(np.isfinite(y)):
        raise ModelError("the output record holds a value that is not finite")
    if not FIRST_NOISE_BIN + LOBE <= bin <= BAND_BINS - LOBE:
        raise ModelError(f"tone bin {bin} is outside bins {FIRST_NOISE_BIN + LOBE} to {BAND_BINS - LOBE}")

    spectrum = np.abs(np.fft.rfft(y * np.hanning(POINTS + 1)[:POINTS])) ** 2
    lobe = np.arange(bin - LOBE, bin + LOBE + 1)
    band = np.arange(FIRST_NOISE_BIN, BAND_BINS + 1)
    noise_bins = np.setdiff1d(band, lobe)
    signal = spectrum[lobe].sum()
    noise = spectrum[noise_bins].sum() * BAND_BINS / len(noise_bins)
    if signal <= 0 or noise <= 0:
        raise ModelError("the spectrum has no signal or no noise in the band")
    return 10 * math.log10(signal / noise)


class WorstSndr(NamedTuple):
    low_tone: float
    band_edge: float
    sndr: float


LOW_TONE_BIN = 17
BAND_EDGE_BIN = 255
LEVEL_DBFS = -1.0


def worst_sndr(blocks, seed=1):
    """SNDR at -1 dBFS at bin 17 (harmonics in band) and bin 255, and the lower."""
    low = sndr_db(simulate(tone(LEVEL_DBFS, LOW_TONE_BIN), blocks, seed=seed).y, LOW_TONE_BIN)
    edge = sndr_db(simulate(tone(LEVEL_DBFS, BAND_EDGE_BIN), blocks, seed=seed).y, BAND_EDGE_BIN)
    return WorstSndr(low, edge, min(low, edge))


def residue_peak(record):
    return float(max(np.max(np.abs(record.a1)), np.max(np.abs(record.a2))))


# blocks.json stores an unlimited figure as the string "inf", never as null or a
# missing key, so a block bench that measured nothing cannot pass as ideal
def _encode(value):
    return "inf" if math.isinf(value) else value


def _decode(value, name):
    if value == "inf":
        return math.inf
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} is not a number: {value!r}")
    return float(value)


def to_json(blocks, about=None):
    document = {
        "first": {key: _encode(value) for key, value in dataclasses.asdict(blocks.first).items()},
        "second": {key: _encode(value) for key, value in dataclasses.asdict(blocks.second).items()},
        "offsets": list(blocks.offsets),
        "guard_threshold": _encode(blocks.guard_threshold),
        "guard_offsets": list(blocks.guard_offsets),
        "x_error": blocks.x_error,
    }
    if about is not None:
        document["about"] = about
    return json.dumps(document, indent=2, allow_nan=False) + "\n"


def from_json(text):
    try:
        document = json.loads(text, parse_constant=_reject)
    except json.JSONDecodeError as error:
        raise ModelError(f"blocks are not valid JSON: {error}") from None
    if not isinstance(document, dict):
        raise ModelError("blocks must be a JSON object")
    required = {"first", "second", "offsets", "guard_threshold", "guard_offsets", "x_error"}
    unknown = set(document) - required - {"about"}
    missing = required - set(document)
    if unknown or missing:
        raise ModelError(f"blocks have unknown keys {sorted(unknown)} or miss {sorted(missing)}")

    fields = [field.name for field in dataclasses.fields(Integrator)]
    stages = []
    for stage in ("first", "second"):
        values = document[stage]
        if not isinstance(values, dict) or set(values) != set(fields):
            raise ModelError(f"{stage} integrator must give exactly {fields}")
        stages.append(Integrator(**{name: _decode(values[name], f"{stage}.{name}") for name in fields}))

    lists = {}
    for name in ("offsets", "guard_offsets"):
        if not isinstance(document[name], list):
            raise ModelError(f"{name} must be a list")
        lists[name] = tuple(_decode(value, name) for value in document[name])
    return Blocks(stages[0], stages[1], lists["offsets"], _decode(document["guard_threshold"], "guard_threshold"),
                  lists["guard_offsets"], _decode(document["x_error"], "x_error"))


def _reject(name):
    raise ModelError(f"blocks hold {name}, which is not a number")


def load(path):
    with open(path) as file:
        return from_json(file.read())
