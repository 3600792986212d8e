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
    reference = logic_reference.expected(CX, CA1, CA2, START_RESET)
    for n, row in enumerate(WORKED):
        got = tuple(reference[name][n] for name in ("t1p", "t1n", "t2p", "t2n", "chop")) + (code(reference, n),)
        assert got == row, f"clock {n}"
    assert logic_reference.checked_clocks(reference) == 5


def test_reset_in_p4_keeps_chop_until_p4_falls():
    resets = START_RESET + [(5 * PERIOD + 40e-9, 7 * PERIOD)]
    reference = logic_reference.expected(CX, CA1, CA2, resets)
    assert reference["chop"][5] == 1
    assert (reference["t2p"][5], reference["t2n"][5]) == (1, 0)
    assert reference["chop"][6] == 0
    assert code(reference, 6) == 1


def test_reset_edge_on_a_clock_edge_is_refused():
    with pytest.raises(logic_reference.ReferenceError, match="clock edge"):
        logic_reference.expected(CX, CA1, CA2, START_RESET + [(5 * PERIOD + 30.6e-9, 7 * PERIOD)])


def test_code_bits_are_twos_complement_msb_first():
    assert logic_reference.code_bits(-3) == [1, 1, 0, 1]
    assert logic_reference.code_bits(2) == [0, 0, 1, 0]
    with pytest.raises(logic_reference.ReferenceError):
        logic_reference.code_bits(8)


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
    reference = logic_reference.expected(CX, CA1, CA2, START_RESET)
    path = tmp_path / "logic.raw"

    write_raw(path, waves_of(reference, 1.8))
    assert logic_bench.judge(path, reference, 7, 1.8) == []

    write_raw(path, waves_of(reference, 1.8, plant=("y1", 6, 0.0)))
    assert logic_bench.judge(path, reference, 7, 1.8) == [(6, "y1", 1, 0)]

    write_raw(path, waves_of(reference, 1.8, plant=("t2n", 3, 0.9)))
    assert logic_bench.judge(path, reference, 7, 1.8) == [(3, "t2n", 1, U)]


def test_run_that_ends_early_fails(tmp_path):
    reference = logic_reference.expected(CX, CA1, CA2, START_RESET)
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
    streams = {name: np.array([0, 1]) for name in ("cx", "ca1", "ca2")}
    times = {name: np.array([13e-9, 75.5e-9]) for name in streams}
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    text = logic_bench.deck(streams, times, [(-PERIOD, PERIOD)], 1.8, 2)
    assert ".include /run/header.spice" in text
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
