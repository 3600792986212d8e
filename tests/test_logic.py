from collections import Counter

import numpy as np
import pytest

from ishvane import logic_bench, logic_reference, rawfile
from ishvane.logic_reference import OUTPUTS, READ_INSTANT, UNKNOWN
from ishvane.timing import PERIOD
from rawwriter import write_raw

U = UNKNOWN

# comparator output bits of seven clocks, with rst_n low in clocks 0 and 1
CX = [0, 1, 1, 1, 0, 0, 1]
CA1 = [0, 1, 0, 1, 1, 0, 1]
CA2 = [0, 0, 1, 1, 1, 0, 1]
START_RESET = [(-PERIOD, 2 * PERIOD)]
QUIET = {name: [0] * 7 for name in logic_reference.GUARDS}

# worked by hand from the difference equations: t1p t1n t2p t2n chop Y
WORKED = [
    (U, U, U, U, U, U),
    (U, U, 0, 0, 0, -1),
    (1, 0, 0, 0, 0, 1),
    (0, 1, 0, 1, 1, -1),
    (0, 1, 1, 0, 0, 0),
    (1, 0, 1, 0, 1, 0),
    (1, 0, 1, 0, 0, 2),
]


def code(reference, n):
    bits = [reference[name][n] for name in ("y3", "y2", "y1", "y0")]
    if U in bits:
        return U
    return -8 * bits[0] + 4 * bits[1] + 2 * bits[2] + bits[3]


def test_worked_sequence():
    reference = logic_reference.expected(CX, CA1, CA2, QUIET, START_RESET)
    for n, row in enumerate(WORKED):
        got = tuple(reference[name][n] for name in ("t1p", "t1n", "t2p", "t2n", "chop")) + (code(reference, n),)
        assert got == row, f"clock {n}"
    assert logic_reference.checked_clocks(reference) == 5


def test_reset_in_p4_keeps_chop_until_p4_falls():
    resets = START_RESET + [(5 * PERIOD + 40e-9, 7 * PERIOD)]
    reference = logic_reference.expected(CX, CA1, CA2, QUIET, resets)
    assert reference["chop"][5] == 1
    assert (reference["t2p"][5], reference["t2n"][5]) == (1, 0)
    assert reference["chop"][6] == 0
    assert code(reference, 6) == 1


def test_reset_edge_on_a_clock_edge_is_refused():
    with pytest.raises(logic_reference.ReferenceError, match="clock edge"):
        logic_reference.expected(CX, CA1, CA2, QUIET, START_RESET + [(5 * PERIOD + 30.6e-9, 7 * PERIOD)])


def test_code_bits_are_twos_complement_msb_first():
    assert logic_reference.code_bits(-3) == [1, 1, 0, 1]
    assert logic_reference.code_bits(2) == [0, 0, 1, 0]
    with pytest.raises(logic_reference.ReferenceError):
        logic_reference.code_bits(8)


# Once chop toggles, every reading flips sign with it, so s(x) and the held s(a1) differ
# from clock 3 on, and s(a1) and s(a2) always differ: dec() gives 0, and only guards shift.
STILL = {"cx": [0] * 8, "ca1": [0] * 8, "ca2": [1] * 8}


def still_run(raised, tally=None):
    """The still streams with the guard bits in raised, as {name: [clocks]}, set high."""
    guards = {name: [0] * 8 for name in logic_reference.GUARDS}
    for name, clocks in raised.items():
        for n in clocks:
            guards[name][n] = 1
    return logic_reference.expected(STILL["cx"], STILL["ca1"], STILL["ca2"], guards, START_RESET, tally)


def shifts(reference, stage):
    return [int(p) - int(n) for p, n in zip(reference[f"{stage}p"], reference[f"{stage}n"])]


def test_without_guards_the_still_run_never_shifts():
    reference = still_run({})
    assert shifts(reference, "t1")[3:] == [0] * 5
    assert shifts(reference, "t2")[1:] == [0] * 7


@pytest.mark.parametrize("guard, shift", [("g1p", 1), ("g1n", -1)])
def test_a1_guard_shifts_t1_of_the_next_clock_toward_zero(guard, shift):
    tally = Counter()
    reference = still_run({guard: [3]}, tally)
    assert shifts(reference, "t1")[3:] == [0, shift, 0, 0, 0]
    assert tally == {f"t1_guarded_{'up' if shift > 0 else 'down'}": 1}


@pytest.mark.parametrize("guard, shift", [("g2p", 1), ("g2n", -1)])
def test_a2_guard_shifts_t2_of_the_same_clock_toward_zero(guard, shift):
    tally = Counter()
    reference = still_run({guard: [3]}, tally)
    assert shifts(reference, "t2")[1:] == [0, 0, shift, 0, 0, 0, 0]
    assert shifts(reference, "t1")[3:] == [0] * 5
    assert tally == {f"t2_guarded_{'up' if shift > 0 else 'down'}": 1}


@pytest.mark.parametrize("a2_guard, a1_guard, name", [
    ("g2p", "g1n", "t2_suppressed_up"),
    ("g2n", "g1p", "t2_suppressed_down"),
])
def test_a2_guard_yields_to_the_opposite_a1_guard_of_the_same_clock(a2_guard, a1_guard, name):
    tally = Counter()
    reference = still_run({a2_guard: [3], a1_guard: [3]}, tally)
    assert shifts(reference, "t2")[1:] == [0] * 7
    assert tally[name] == 1

    # the a1 guard of the clock before read another a1
    reference = still_run({a2_guard: [3], a1_guard: [2]})
    assert shifts(reference, "t2")[3] == (1 if a2_guard == "g2p" else -1)


@pytest.mark.parametrize("a2_guard, a1_guard", [("g2p", "g1p"), ("g2n", "g1n")])
def test_a1_guard_of_the_same_sign_leaves_the_a2_guard(a2_guard, a1_guard):
    reference = still_run({a2_guard: [3], a1_guard: [3]})
    shift = 1 if a2_guard == "g2p" else -1
    assert shifts(reference, "t2")[3] == shift
    assert shifts(reference, "t1")[4] == shift


def test_contradicting_guard_pairs_give_no_guarded_shift():
    tally = Counter()
    reference = still_run({"g1p": [3], "g1n": [3], "g2p": [5], "g2n": [5]}, tally)
    assert shifts(reference, "t1")[3:] == [0] * 5
    assert shifts(reference, "t2")[1:] == [0] * 7
    assert tally == {"a1_guards_contradict": 1, "a2_guards_contradict": 1}

    # nor does a contradicting a1 pair hold back a lone a2 guard
    reference = still_run({"g1p": [3], "g1n": [3], "g2p": [3]})
    assert shifts(reference, "t2")[3] == 1


@pytest.mark.parametrize("guard, clock, step", [("g1p", 3, 2), ("g1n", 3, -2), ("g2p", 3, 2), ("g2n", 3, -2)])
def test_guarded_shift_moves_the_code_like_any_shift(guard, clock, step):
    quiet = still_run({})
    guarded = still_run({guard: [clock]})
    # t2 reaches D2 at its own p4 fall, t1 one clock later through D1, so Y moves in the clock after
    first = clock + (2 if guard.startswith("g1") else 1)
    assert [code(guarded, n) for n in range(first)] == [code(quiet, n) for n in range(first)]
    assert code(guarded, first) - code(quiet, first) == step


def test_guarded_shift_agrees_with_a_decided_shift():
    assert logic_reference.first_shift(1, (0, 1)) == (1, None)
    assert logic_reference.first_shift(-1, (1, 0)) == (-1, None)
    assert logic_reference.second_shift(1, (0, 1), (0, 0)) == (1, None)
    assert logic_reference.second_shift(0, (1, 0), (None, None)) == (None, None)
    assert logic_reference.second_shift(0, (0, 0), (None, None)) == (0, None)
    assert logic_reference.first_shift(None, (1, 0)) == (None, None)


def test_missing_or_short_guard_stream_fails():
    guards = dict(QUIET)
    del guards["g2n"]
    with pytest.raises(logic_reference.ReferenceError, match="g2n"):
        logic_reference.expected(CX, CA1, CA2, guards, START_RESET)
    with pytest.raises(logic_reference.ReferenceError, match="unequal"):
        logic_reference.expected(CX, CA1, CA2, dict(QUIET, g1p=[0] * 6), START_RESET)


def waves_of(reference, vdd, plant=None):
    """Output waveforms that hold each clock's expected level, as the logic would drive them."""
    clocks = len(reference["chop"])
    time = np.arange(clocks * 125 + 1) * PERIOD / 125
    clock = np.minimum((time // PERIOD).astype(int), clocks - 1)
    waves = {"time": time}
    for name in OUTPUTS:
        level = np.where(reference[name] == U, 0, reference[name]).astype(float)
        waves[f"v({name})"] = level[clock] * vdd
    if plant:
        name, n, value = plant
        instant = n * PERIOD + READ_INSTANT[name]
        near = np.abs(time - instant) <= PERIOD / 100
        waves[f"v({name})"][near] = value
    return waves


def test_planted_differences_are_counted(tmp_path):
    reference = logic_reference.expected(CX, CA1, CA2, QUIET, START_RESET)
    path = tmp_path / "logic.raw"

    write_raw(path, waves_of(reference, 1.8))
    assert logic_bench.judge(path, reference, 7, 1.8) == []

    write_raw(path, waves_of(reference, 1.8, plant=("y1", 6, 0.0)))
    assert logic_bench.judge(path, reference, 7, 1.8) == [(6, "y1", 1, 0)]

    write_raw(path, waves_of(reference, 1.8, plant=("t2n", 3, 0.9)))
    assert logic_bench.judge(path, reference, 7, 1.8) == [(3, "t2n", 1, U)]


def test_run_that_ends_early_fails(tmp_path):
    reference = logic_reference.expected(CX, CA1, CA2, QUIET, START_RESET)
    waves = waves_of(reference, 1.8)
    keep = waves["time"] < 6.5 * PERIOD
    path = tmp_path / "logic.raw"
    write_raw(path, {name: wave[keep] for name, wave in waves.items()})
    with pytest.raises(logic_reference.ReferenceError, match="before clock 6"):
        logic_bench.judge(path, reference, 7, 1.8)


def test_missing_or_cut_raw_file_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "simulate", lambda folder, text: None)
    assert logic_bench.main(["--clocks", "60"]) == 1
    assert "cannot read" in capsys.readouterr().err

    def cut(folder, text):
        write_raw(folder / "logic.raw", {"time": np.arange(4.0), "v(t1p)": np.zeros(4)}, truncate=8)
    monkeypatch.setattr(logic_bench, "simulate", cut)
    assert logic_bench.main(["--clocks", "60"]) == 1
    assert "cut short" in capsys.readouterr().err


def test_failed_simulation_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def crash(folder, text):
        raise logic_bench.BenchError("ngspice exited with 1")
    monkeypatch.setattr(logic_bench, "simulate", crash)
    assert logic_bench.main(["--clocks", "60"]) == 1


def test_log_of_a_run_without_the_logic_fails(tmp_path):
    log = tmp_path / "logic.log"
    log.write_text("Warning: Interpolated raw file data!\n")
    logic_bench.check_log(log)
    log.write_text("Instance: a.xlogic.alogic   Message: d_cosim failed to load simulation binary x.so.\n")
    with pytest.raises(logic_bench.BenchError, match="failed to load"):
        logic_bench.check_log(log)


def test_reset_plan_meets_the_timing_rules():
    resets = logic_bench.reset_plan(np.random.default_rng(4), 2002)
    periods = np.array(resets) / PERIOD
    assert len(resets) == 3 and periods[0][0] < 0
    assert periods[1][0] == pytest.approx(round(periods[1][0]))
    assert periods[:, 1] == pytest.approx(np.round(periods[:, 1]))

    clock = int(periods[2][0])
    assert 0.01 < periods[2][0] - clock < 0.99
    assert logic_bench.chop_states(resets, 2002)[clock] == 1


def test_deck_takes_the_signoff_header_and_the_modulator_logic(monkeypatch):
    streams = {name: np.array([0, 1]) for name in logic_bench.INPUTS}
    times = {name: np.array([13e-9, 75.5e-9]) for name in streams}
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    text = logic_bench.deck(streams, times, [(-PERIOD, PERIOD)], 1.8, 2)
    assert ".include /run/header.spice" in text
    assert "vp3 p3_source 0 pulse(0 1.8 31.5000n 0.1000n 0.1000n 12.9000n 62.5000n)" in text
    for name in logic_reference.GUARDS:
        assert f"v{name} {name}_source 0 pwl(" in text
    assert f'simulation="{logic_bench.ROOT}/build/logic/ishvane_cosim.so"' in text
    assert "$ROOT" not in text

    monkeypatch.delenv("SIGNOFF_HEADER")
    text = logic_bench.deck(streams, times, [(-PERIOD, PERIOD)], 1.7, 2)
    assert "sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd=1.7" in text


def test_latch_wave_moves_only_on_a_change():
    wave = logic_bench.latch_wave([1, 1, 0], [13e-9, 75.5e-9, 138e-9], 1.8)
    assert wave.count("n") == 5
    assert "13.0000n 0 13.1000n 1.8" in wave
    assert "138.0000n 1.8 138.1000n 0" in wave


def port_list(line, start):
    return line.split()[start:]


def test_logic_ports_agree_across_rtl_subcircuit_and_modulator():
    inputs = ["rst_n", "p2", "p3", "p4", "cx", "ca1", "ca2", "g1p", "g1n", "g2p", "g2n"]
    outputs = ["t1p", "t1n", "t2p", "t2n", "chop", "y3", "y2", "y1", "y0"]
    root = logic_bench.ROOT
    subcircuit = next(line for line in (root / "spice/logic.spice").read_text().splitlines()
                      if line.startswith(".subckt logic "))
    assert port_list(subcircuit, 2) == inputs + outputs
    bridge = next(line for line in (root / "spice/logic.spice").read_text().splitlines()
                  if line.startswith("ainputs "))
    assert bridge.split("]")[0].split("[")[1].split() == inputs

    # the first input of the vector is its most significant bit
    wrapper = (root / "rtl/ishvane_cosim.v").read_text()
    for index, name in enumerate(inputs):
        assert f".{name:<5} (inputs[{len(inputs) - 1 - index}])" in wrapper

    modulator = next(line for line in (root / "spice/modulator.spice").read_text().splitlines()
                     if line.startswith("xlogic "))
    assert port_list(modulator, 1)[:-1] == inputs + outputs
    bench = next(line for line in logic_bench.deck(
        {name: np.array([0]) for name in logic_bench.INPUTS},
        {name: np.array([13e-9]) for name in logic_bench.INPUTS}, [(-PERIOD, PERIOD)], 1.8, 1).splitlines()
        if line.startswith("xlogic "))
    assert bench == modulator


def seed_one_run():
    generator = np.random.default_rng(logic_bench.SEED)
    clocks = logic_bench.CLOCKS
    resets = logic_bench.reset_plan(generator, clocks)
    x = (logic_bench.INPUT_PEAK * np.sin(2 * np.pi * np.arange(clocks) / logic_bench.INPUT_PERIOD_CLOCKS)
         + logic_bench.INPUT_NOISE * generator.standard_normal(clocks))
    streams = logic_bench.comparator_streams(generator, x, resets)
    return generator, resets, streams


def test_bench_streams_exercise_every_guard_rule():
    _, resets, streams = seed_one_run()
    tally = Counter()
    logic_reference.expected(streams["cx"], streams["ca1"], streams["ca2"],
                             {name: streams[name] for name in logic_reference.GUARDS}, resets, tally)
    for name in logic_reference.GUARD_TERMS:
        assert tally[name] >= 10, name


def test_guard_decisions_fall_in_their_strobe_windows():
    generator = np.random.default_rng(3)
    clocks = 2000
    times = logic_bench.decision_times(generator, clocks)
    start = np.arange(clocks) * PERIOD
    for name, strobe in (("g2p", 12.3e-9), ("g2n", 12.3e-9), ("g1p", 30.8e-9), ("g1n", 30.8e-9)):
        delay = times[name] - start - strobe
        assert delay.min() >= 0.3e-9 - 1e-15 and delay.max() <= 1.5e-9 + 1e-15
        deciding = times[logic_bench.CLOSE_TO[name]]
        close = np.mean(np.abs(times[name] - deciding) <= 0.1e-9)
        assert 0.4 < close < 0.8, name
