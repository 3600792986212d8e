import argparse
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from ishvane import cpu, logic_reference, rawfile
from ishvane.deck import ns, pwl
from ishvane.difference import decide, polarity
from ishvane.logic_reference import GUARD_TERMS, GUARDS, OUTPUTS
from ishvane.timing import PERIOD, PHASE_END, PHASE_START

ROOT = Path(__file__).resolve().parent.parent

SEED = 1
CLOCKS = 2002
EDGE = 0.1e-9
SOURCE_OHMS = 50

COMPARATORS = ("cx", "ca1", "ca2")
INPUTS = COMPARATORS + GUARDS

# strobes and the regeneration window of the comparators and guards
STROBE = {"cx": 12.3e-9, "ca2": 12.3e-9, "g2p": 12.3e-9, "g2n": 12.3e-9,
          "ca1": 30.8e-9, "g1p": 30.8e-9, "g1n": 30.8e-9}
DECISION_WINDOW = (0.3e-9, 1.5e-9)
# The a2 comparator and the a2 guards share s1 with the x comparator, and the a1 guards
# share s2 with the a1 comparator, so their decisions often land close to the deciding one.
CLOSE_TO = {"ca2": "cx", "g2p": "cx", "g2n": "cx", "g1p": "ca1", "g1n": "ca1"}
CLOSE_SHARE = 0.5
CLOSE_SPREAD = 0.1e-9

# a slow in-band sine near full scale, in units of VR, so that s(x) holds for many clocks and cx toggles with chop
INPUT_PEAK = 0.9
INPUT_PERIOD_CLOCKS = 97.3
INPUT_NOISE = 0.02
READING_NOISE = 0.02

# The guards sit at 0.4 VR rather than 0.9 VR, and in a share of readings both guards
# of a residue read high, so that every guard rule acts many times in one run.
GUARD_THRESHOLD = 0.4
GUARD_NOISE = 0.05
CONTRADICTING_SHARE = 0.05

# reset plan, in clocks and in shares of the run
FIRST_RESET_CLOCKS = 4
PERIOD_START_RESET = 0.35
RANDOM_RESET = (0.6, 0.8)
LATER_RESET_CLOCKS = 3

DIFFERENCES_SHOWN = 100
LOG_FAILURES = ("error", "cannot open", "failed", "timestep too small")


class BenchError(Exception):
    pass


def low_at(resets, instant):
    return any(asserted <= instant < released for asserted, released in resets)


def chop_states(resets, clocks):
    """Chop bit in force in each clock; it starts at 0, toggles at p4's fall and is cleared there in reset."""
    chop = np.zeros(clocks, dtype=int)
    for n in range(1, clocks):
        falling = (n - 1) * PERIOD + PHASE_END["p4"]
        chop[n] = 0 if low_at(resets, falling) else 1 - chop[n - 1]
    return chop


def reset_plan(generator, clocks):
    """rst_n low at the start, once from one period start to another, and once from a random instant."""
    start = int(PERIOD_START_RESET * clocks)
    resets = [(-PERIOD, FIRST_RESET_CLOCKS * PERIOD),
              (start * PERIOD, (start + LATER_RESET_CLOCKS) * PERIOD)]

    # assert it where chop is 1, where a reset that cleared chop at once would misread the held signs
    chop = chop_states(resets, clocks)
    first, last = (int(share * clocks) for share in RANDOM_RESET)
    candidates = np.flatnonzero(chop[first:last]) + first
    clock = int(generator.choice(candidates))
    edges = np.array([PHASE_END["p4"] - PERIOD] + list(logic_reference.CLOCK_EDGES.values()))
    while True:
        offset = generator.uniform(0, PERIOD)
        if np.all(np.abs(edges - offset) >= 2 * logic_reference.RESET_MARGIN):
            break
    resets.append((clock * PERIOD + offset, (clock + LATER_RESET_CLOCKS) * PERIOD))
    return resets


def comparator_streams(generator, x, resets):
    """Closed-loop comparator and guard output bits of the difference equations, with chopping.

    Each reading carries Gaussian noise, so inputs near zero or near a guard
    threshold are read either way. The guards are not chopped.
    """
    clocks = len(x)
    streams = {name: np.zeros(clocks, dtype=int) for name in INPUTS}
    a1 = a2 = 0.0
    sign_a1_held = -1
    a1_guards_held = (0, 0)
    chop_in_force = chop_states(resets, clocks)

    def read(value):
        return polarity(value + READING_NOISE * generator.standard_normal())

    def guard(value):
        high = int(value + GUARD_NOISE * generator.standard_normal() > GUARD_THRESHOLD)
        low = int(value + GUARD_NOISE * generator.standard_normal() < -GUARD_THRESHOLD)
        return (1, 1) if generator.random() < CONTRADICTING_SHARE else (high, low)

    for n in range(clocks):
        chop = chop_in_force[n]
        sign_x = read(x[n])
        sign_a2 = read(a2)
        a2_guards = guard(a2)
        streams["cx"][n] = int(sign_x > 0) ^ chop
        streams["ca2"][n] = int(sign_a2 > 0) ^ chop
        streams["g2p"][n], streams["g2n"][n] = a2_guards

        t1, _ = logic_reference.first_shift(decide(sign_x, sign_a1_held), a1_guards_held)
        a1 = a1 + x[n] - t1
        sign_a1 = read(a1)
        a1_guards = guard(a1)
        streams["ca1"][n] = int(sign_a1 > 0) ^ chop
        streams["g1p"][n], streams["g1n"][n] = a1_guards

        t2, _ = logic_reference.second_shift(decide(sign_a1, sign_a2), a2_guards, a1_guards)
        a2 = a2 + a1 - t2
        sign_a1_held = sign_a1
        a1_guards_held = a1_guards

    return streams


def decision_times(generator, clocks):
    low, high = DECISION_WINDOW
    delay = {name: generator.uniform(low, high, clocks) for name in STROBE}
    for name, deciding in CLOSE_TO.items():
        close = generator.random(clocks) < CLOSE_SHARE
        near = np.clip(delay[deciding] + generator.uniform(-CLOSE_SPREAD, CLOSE_SPREAD, clocks), low, high)
        delay[name] = np.where(close, near, delay[name])
    start = np.arange(clocks) * PERIOD
    return {name: start + STROBE[name] + delay[name] for name in STROBE}


def latch_wave(bits, times, vdd):
    """The SR latch holds its output, so the wave moves only where a decision changes it."""
    level = 0
    points = [(0.0, 0.0)]
    for value, time in zip(bits, times):
        if value != level:
            points += [(time, level * vdd), (time + EDGE, value * vdd)]
            level = value
    return pwl(points, digits=4)


def reset_wave(resets, vdd, stop):
    points = [(0.0, 0.0 if low_at(resets, 0.0) else vdd)]
    for asserted, released in resets:
        if asserted > 0:
            points += [(asserted, vdd), (asserted + EDGE, 0.0)]
        points += [(released, 0.0), (released + EDGE, vdd)]
    points.append((stop, vdd if not low_at(resets, stop) else 0.0))
    return pwl(points, digits=4)


def models_header(vdd):
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        return f".include {header}"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f".lib {kit} tt\n.param vdd={vdd}"


def deck(streams, times, resets, vdd, clocks):
    stop = clocks * PERIOD
    logic = (ROOT / "spice/logic.spice").read_text().replace("$ROOT", str(ROOT))
    phases = "\n".join(
        f"v{phase} {phase}_source 0 pulse(0 {vdd} {ns(PHASE_START[phase])} {ns(EDGE)} {ns(EDGE)} "
        f"{ns(PHASE_END[phase] - PHASE_START[phase] - EDGE)} {ns(PERIOD)})\n"
        f"r{phase} {phase}_source {phase} {SOURCE_OHMS}"
        for phase in ("p2", "p3", "p4"))
    sources = "\n".join(
        f"v{name} {name}_source 0 {latch_wave(streams[name], times[name], vdd)}\n"
        f"r{name} {name}_source {name} {SOURCE_OHMS}"
        for name in INPUTS)
    saved = " ".join(f"v({name})" for name in OUTPUTS)
    return f"""Ishvane logic bench: the logic through d_cosim against its reference, {clocks} clocks
{models_header(vdd)}
{logic}

.subckt inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

vsupply vdd 0 {vdd}

* clock phases and reset, each from {SOURCE_OHMS} ohm
{phases}
vrst rst_source 0 {reset_wave(resets, vdd, stop)}
rrst rst_source rst_n {SOURCE_OHMS}

* comparator and guard outputs
{sources}

xlogic rst_n p2 p3 p4 cx ca1 ca2 g1p g1n g2p g2n t1p t1n t2p t2n chop y3 y2 y1 y0 logic

* free-running ring of kit inverters; its sharpened edges force short and rejected steps
xring1 ring1 ring2 vdd 0 inverter
xring2 ring2 ring3 vdd 0 inverter
xring3 ring3 ring4 vdd 0 inverter
xring4 ring4 ring5 vdd 0 inverter
xring5 ring5 ring1 vdd 0 inverter
xcap1 ring1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap2 ring2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap3 ring3 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap4 ring4 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap5 ring5 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsharp1 ring1 sharp1 vdd 0 inverter
xsharp2 sharp1 sharp2 vdd 0 inverter
.ic v(ring1)=0

.options interp
.tran 0.5n {ns(stop)} 0 1n

.control
set num_threads=1
set filetype=binary
save {saved}
run
rusage tranpoints accept rejected trantime
write logic.raw
.endc
.end
"""


def simulate(folder, text):
    (folder / "logic.sp").write_text(text)
    with open(folder / "logic.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise BenchError(f"ngspice exited with {status.returncode}; see {folder / 'logic.log'}")
    check_log(folder / "logic.log")


def check_log(path):
    # d_cosim only warns when its library does not load, and the run goes on with every output low
    for line in path.read_text(errors="replace").splitlines():
        if any(word in line.lower() for word in LOG_FAILURES):
            raise BenchError(f"ngspice: {line.strip()}")


def judge(path, reference, clocks, vdd):
    waves = rawfile.read(path)
    measured = logic_reference.levels(
        rawfile.signal(waves, "time"),
        {name: rawfile.signal(waves, f"v({name})") for name in OUTPUTS}, clocks, vdd)
    return logic_reference.differences(reference, measured)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ishvane.logic_bench")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.8)
    generator = np.random.default_rng(arguments.seed)
    clocks = arguments.clocks

    try:
        resets = reset_plan(generator, clocks)
        x = (INPUT_PEAK * np.sin(2 * np.pi * np.arange(clocks) / INPUT_PERIOD_CLOCKS)
             + INPUT_NOISE * generator.standard_normal(clocks))
        streams = comparator_streams(generator, x, resets)
        times = decision_times(generator, clocks)
        tally = Counter()
        reference = logic_reference.expected(
            streams["cx"], streams["ca1"], streams["ca2"], {name: streams[name] for name in GUARDS}, resets, tally)
        simulate(folder, deck(streams, times, resets, vdd, clocks))
        found = judge(folder / "logic.raw", reference, clocks, vdd)
    except (BenchError, rawfile.RawFileError, logic_reference.ReferenceError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    spans = ", ".join(f"{asserted * 1e9:.2f} to {released * 1e9:.2f} ns" for asserted, released in resets)
    print(f"logic: seed {arguments.seed}, rst_n low from {spans}", file=sys.stderr)
    for n, name, wanted, got in found[:DIFFERENCES_SHOWN]:
        print(f"logic: clock {n} {name} expected {wanted} read {got}", file=sys.stderr)
    print(f"failures = {len(found)}")
    print(f"clocks = {logic_reference.checked_clocks(reference)}")
    for name in GUARD_TERMS:
        print(f"{name} = {tally[name]}")
    print(f"cpu_s = {cpu.used_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
