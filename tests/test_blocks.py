import math

import numpy as np
import pytest
from rawwriter import write_raw

from ishvane import blocks, model_bench
from ishvane.blocks import BlockError
from ishvane.timing import PERIOD, VR

STEP = 0.05e-9


def held_sequence(inputs, shifts, taus, window, gain, plus, minus, leak, feedthrough=0.0, drift=0.0):
    """Settled level of each clock from the level held before it, in VR."""
    levels, starts, held = [], [], 0.0
    for n, (value, shift, tau) in enumerate(zip(inputs, shifts, taus)):
        dac = plus if shift > 0 else (-minus if shift < 0 else 0.0)
        starts.append(held)
        levels.append(held * (1 + leak) + gain * value - dac + drift)
        # the output holds what it reached at the end of the window, and takes a share
        # of the next input's step while it holds
        held = levels[-1] + (held - levels[-1]) * math.exp(-(window[1] - window[0]) / tau)
        if n + 1 < len(inputs):
            held += feedthrough * (inputs[n + 1] - value)
    return np.array(starts), np.array(levels)


def stage_wave(time, window, starts, levels, taus):
    """Output that moves exponentially from each held level to the next inside its window."""
    wave = np.full_like(time, starts[0])
    for n, (start, level, tau) in enumerate(zip(starts, levels, taus)):
        begin, end = n * PERIOD + window[0], n * PERIOD + window[1]
        inside = (time >= begin) & (time <= end)
        wave[inside] = level + (start - level) * np.exp(-(time[inside] - begin) / tau)
        after = time > end
        wave[after] = level + (start - level) * math.exp(-(end - begin) / tau)
    return wave * VR


def synthetic_raw(path, first=(1.0, 1.0, 1.0, -0.002), second=(1.0, 1.0, 1.0, -0.001), taus1=None, taus2=None,
                  correction=0.0):
    count = len(blocks.SEQUENCE)
    time = np.arange(0, count * PERIOD + STEP, STEP)
    x = [step[0] + correction for step in blocks.SEQUENCE]
    t1 = [step[1] for step in blocks.SEQUENCE]
    t2 = [step[2] for step in blocks.SEQUENCE]
    taus1 = taus1 or [2e-9] * count
    taus2 = taus2 or [2e-9] * count

    starts1, levels1 = held_sequence(x, t1, taus1, blocks.WINDOWS[1], *first)
    a1 = stage_wave(time, blocks.WINDOWS[1], starts1, levels1, taus1)
    sampled = np.interp(np.arange(count) * PERIOD + blocks.SAMPLE_END_2, time, a1) / VR
    starts2, levels2 = held_sequence(sampled, t2, taus2, blocks.WINDOWS[2], *second)
    a2 = stage_wave(time, blocks.WINDOWS[2], starts2, levels2, taus2)

    common = 0.9
    write_raw(path, {"time": time, "v(a1p)": common + a1 / 2, "v(a1n)": common - a1 / 2,
                     "v(a2p)": common + a2 / 2, "v(a2n)": common - a2 / 2})
    return path


def test_exponential_tail_gives_its_tau_and_level():
    time = np.arange(0, 14.4e-9, STEP)
    value = 0.3 - 0.9 * np.exp(-time / 2.1e-9)
    tau, level = blocks.fit_tail(time, value)
    assert tau == pytest.approx(2.1e-9, rel=1e-3)
    assert level == pytest.approx(0.3, abs=1e-6)


def test_settling_fit_gives_back_tau():
    steps = np.array([0.25, -0.5, 0.75, -1.0, 1.25, -1.5, 1.5])
    for slew in (0.2e9, 1e12):
        missing = blocks.shortfall(steps, 2.5e-9, slew, 14.4e-9)
        tau, misfit = blocks.fit_settling(steps, missing, 14.4e-9, slew)
        assert tau == pytest.approx(2.5e-9, rel=1e-3)
        assert misfit < 1e-7

    # a slew rate taken too low must not give the same tau back
    missing = blocks.shortfall(steps, 2.5e-9, 0.2e9, 14.4e-9)
    assert blocks.fit_settling(steps, missing, 14.4e-9, 0.1e9)[0] != pytest.approx(2.5e-9, rel=1e-2)


def test_peak_rate_of_a_ramp():
    time = np.linspace(0, 10e-9, 201)
    value = np.clip(0.3e9 * (time - 2e-9), 0, 0.6)
    assert blocks.peak_rate(time, value) == pytest.approx(0.3e9, rel=1e-6)


def test_shortfall_slews_only_large_steps():
    window, tau, slew = 14.4e-9, 2e-9, 0.25e9
    small = blocks.shortfall(np.array([0.2]), tau, slew, window)[0]
    assert small == pytest.approx(0.2 * math.exp(-7.2))
    large = blocks.shortfall(np.array([-1.5]), tau, slew, window)[0]
    slewing = (1.5 - slew * tau) / slew
    assert large == pytest.approx(-slew * tau * math.exp(-(window - slewing) / tau))


def test_transfers_recover_the_dac_levels(tmp_path):
    path = synthetic_raw(tmp_path / "integrators.raw", first=(0.998, 1.003, 0.997, -0.002),
                         second=(1.001, 0.996, 1.002, -0.001))
    first, second = blocks.transfers(path)
    assert first.input_gain == pytest.approx(0.998, abs=1e-5)
    assert first.dac_plus == pytest.approx(1.003, abs=1e-5)
    assert first.dac_minus == pytest.approx(0.997, abs=1e-5)
    assert first.leak == pytest.approx(-0.002, abs=1e-5)
    assert first.tau == pytest.approx(2e-9, rel=0.02)
    assert first.transfer_misfit < 1e-5
    assert second.input_gain == pytest.approx(1.001, abs=1e-4)
    assert second.dac_plus == pytest.approx(0.996, abs=1e-4)
    assert second.dac_minus == pytest.approx(1.002, abs=1e-4)


def test_transfers_split_the_feedthrough_of_the_next_step_from_the_input_gain(tmp_path):
    path = synthetic_raw(tmp_path / "integrators.raw", first=(0.995, 0.991, 0.992, -0.001, -0.004),
                         second=(1.001, 0.996, 1.002, -0.001, 0.002))
    first, second = blocks.transfers(path)
    assert first.input_gain == pytest.approx(0.995, abs=1e-5)
    assert first.feedthrough == pytest.approx(-0.004, abs=1e-5)
    assert first.dac_plus == pytest.approx(0.991, abs=1e-5)
    assert second.input_gain == pytest.approx(1.001, abs=1e-4)
    assert second.feedthrough == pytest.approx(0.002, abs=1e-4)

    # without the feedthrough term the same record gives a different input gain
    plain = blocks.transfers(synthetic_raw(tmp_path / "plain.raw", first=(0.995, 0.991, 0.992, -0.001)))[0]
    assert plain.feedthrough == pytest.approx(0.0, abs=1e-5)
    assert plain.input_gain == pytest.approx(0.995, abs=1e-5)


def test_transfers_keep_the_dac_levels_apart_in_both_orders(tmp_path):
    one = blocks.transfers(synthetic_raw(tmp_path / "one.raw", first=(1.0, 1.004, 0.996, 0.0)))[0]
    other = blocks.transfers(synthetic_raw(tmp_path / "other.raw", first=(1.0, 0.996, 1.004, 0.0)))[0]
    assert one.dac_plus > one.dac_minus
    assert other.dac_plus < other.dac_minus
    assert one.dac_plus == pytest.approx(other.dac_minus, abs=1e-5)


def test_slowest_tail_is_kept_in_both_orders(tmp_path):
    count = len(blocks.SEQUENCE)
    slow_early = [2e-9] * count
    slow_early[blocks.WARM_UP + 3] = 3e-9
    slow_late = [2e-9] * count
    slow_late[count - 4] = 3e-9
    early = blocks.transfers(synthetic_raw(tmp_path / "early.raw", taus1=slow_early))[0]
    late = blocks.transfers(synthetic_raw(tmp_path / "late.raw", taus1=slow_late))[0]
    assert early.tail_tau == pytest.approx(3e-9, rel=1e-3)
    assert late.tail_tau == pytest.approx(3e-9, rel=1e-3)


def test_input_offsets_come_back_with_and_without_a_correction_at_the_input(tmp_path):
    plain = blocks.transfers(synthetic_raw(tmp_path / "plain.raw", first=(1.0, 1.0, 1.0, -0.002, 0.0, 0.004),
                                           second=(1.0, 1.0, 1.0, -0.001, 0.0, -0.0015)))
    assert plain[0].drift == pytest.approx(0.004, abs=1e-5)
    assert plain[1].drift == pytest.approx(-0.0015, abs=1e-4)

    # a2 integrates the offset that a1 piles up over the open-loop sequence and leaves the swing
    large = (1.0, 1.0, 1.0, -0.002, 0.0, -0.02)
    with pytest.raises(blocks.NonlinearTransfer) as caught:
        blocks.check_linear(blocks.transfers(synthetic_raw(tmp_path / "large.raw", first=large)))
    assert caught.value.transfers[0].drift == pytest.approx(-0.02, abs=1e-4)
    assert caught.value.transfers[1].peak > blocks.SWING

    corrected = blocks.transfers(synthetic_raw(tmp_path / "corrected.raw", first=large, correction=0.02), correction=0.02)
    blocks.check_linear(corrected)
    assert corrected[0].drift == pytest.approx(-0.02, abs=1e-5)
    assert corrected[0].input_gain == pytest.approx(1.0, abs=1e-5)
    assert corrected[0].peak < 0.8


def test_cut_transient_fails(tmp_path):
    path = synthetic_raw(tmp_path / "integrators.raw")
    content = path.read_bytes()
    path.write_bytes(content[:-4000])
    with pytest.raises(BlockError):
        blocks.transfers(path)


def test_dead_integrator_fails(tmp_path):
    path = synthetic_raw(tmp_path / "integrators.raw", first=(0.0, 0.0, 0.0, 0.0))
    with pytest.raises(BlockError):
        blocks.transfers(path)


def test_figures_are_read_once_each():
    text = "segment from -0.6 V\nota1_gain_db = 65.6683\nota2_gain_db = 6.52634e+01\n"
    assert blocks.figures(text, ("ota1_gain_db", "ota2_gain_db")) == {"ota1_gain_db": 65.6683, "ota2_gain_db": 65.2634}


@pytest.mark.parametrize("text", [
    "ota1_gain_db = 65.6\n",
    "ota1_gain_db = 65.6\nota2_gain_db = \n",
    "ota1_gain_db = 65.6\nota2_gain_db = nan\n",
    "ota1_gain_db = 65.6\nota2_gain_db = 6x5\n",
    "ota1_gain_db = 65.6\nota2_gain_db = 65.1\nota2_gain_db = 64.9\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(BlockError):
        blocks.figures(text, ("ota1_gain_db", "ota2_gain_db"))


def test_log_failures_are_recognised():
    assert blocks.LOG_FAILURES.search("Error: unknown subckt: x1 a b ota")
    assert blocks.LOG_FAILURES.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert blocks.LOG_FAILURES.search("ota_gain failed: a measure, the swing, the common mode or the summing-node level")
    assert not blocks.LOG_FAILURES.search("worst output common-mode error 12.5087 mV")
    assert not blocks.LOG_FAILURES.search("Warning: Dynamic gmin stepping failed")


def noise_raw(path, densities):
    frequency = np.geomspace(1e5, 1e10, 101)
    vectors = {"frequency": frequency}
    for name, density in densities.items():
        vectors[name] = density(frequency)
        vectors[name + ".id"] = density(frequency)
    write_raw(path, vectors)
    return path


def test_ota_noise_sums_only_the_ota_and_holds_low_frequencies_flat(tmp_path):
    white = 1e-8
    path = noise_raw(tmp_path / "noise1.raw", {
        "onoise.m.xint1.xota.x0.msky130_fd_pr__pfet_01v8": lambda f: np.full_like(f, white),
        "onoise.m.xint1.xota.x1.msky130_fd_pr__pfet_01v8": lambda f: np.where(f < 1e6, 10 * white, white),
        "onoise.m.xint1.xswitches.x5.msky130_fd_pr__nfet_01v8": lambda f: np.full_like(f, 1e-6),
    })
    assert blocks.ota_noise(path, 1) == pytest.approx(math.sqrt(2 * white ** 2 * 1e10), rel=1e-3)


def test_ota_noise_without_ota_fails(tmp_path):
    path = noise_raw(tmp_path / "noise1.raw", {"onoise_rsig1p": lambda f: np.full_like(f, 1e-8)})
    with pytest.raises(BlockError):
        blocks.ota_noise(path, 1)


def test_ktc_noise_of_one_picofarad():
    assert blocks.ktc_noise(1e-12, 27.0) == pytest.approx(math.sqrt(8 * 1.380649e-23 * 300.15 / 1e-12))


def test_inband_noise_against_full_scale():
    assert model_bench.inband_dbfs(1.0) == pytest.approx(-10 * math.log10(16))
    assert model_bench.inband_dbfs(0.1) == pytest.approx(-10 * math.log10(16) - 20)


def test_asymmetry_sign():
    plus = type("Stage", (), {"dac_plus": 1.001, "dac_minus": 0.999})
    minus = type("Stage", (), {"dac_plus": 0.999, "dac_minus": 1.001})
    assert model_bench.asymmetry_ppm(plus) == pytest.approx(2000)
    assert model_bench.asymmetry_ppm(minus) == pytest.approx(-2000)


def pins_raw(path, offset, gain, swapped=False, names=("v(inp)", "v(inn)", "v(inp_source)", "v(inn_source)")):
    """Input source that steps through the sequence at 40 ns, and pins that differ from it by offset + gain x (VR)."""
    count = len(blocks.SEQUENCE)
    time = np.arange(0, count * PERIOD + STEP, STEP)
    x = np.array([step[0] for step in blocks.SEQUENCE])
    clock = np.minimum(((time - blocks.INPUT_CHANGE) // PERIOD).astype(int) + 1, count - 1)
    source = x[np.maximum(clock, 0)] * VR
    pins = source + (offset + gain * source / VR) * VR
    if swapped:
        source, pins = pins, source
    vectors = {"time": time, names[0]: 0.9 + pins / 2, names[1]: 0.9 - pins / 2,
               names[2]: 0.9 + source / 2, names[3]: 0.9 - source / 2}
    write_raw(path, vectors)
    return path


def test_pin_error_gives_the_offset_at_zero_input_and_the_share_of_the_input(tmp_path):
    error = blocks.pin_error(pins_raw(tmp_path / "pins.raw", offset=-0.0013, gain=0.0027))
    assert error.offset == pytest.approx(-0.0013, abs=1e-9)
    assert error.gain == pytest.approx(0.0027, abs=1e-9)
    assert error.least == pytest.approx(-0.0013 - 0.5 * 0.0027, abs=1e-9)
    assert error.most == pytest.approx(-0.0013 + 0.5 * 0.0027, abs=1e-9)

    # an error above the source reads with the opposite sign
    above = blocks.pin_error(pins_raw(tmp_path / "above.raw", offset=0.0008, gain=-0.001))
    assert above.offset == pytest.approx(0.0008, abs=1e-9)
    assert above.gain == pytest.approx(-0.001, abs=1e-9)


def test_pin_error_fails_on_swapped_or_missing_nodes(tmp_path):
    # with pins and source swapped the source no longer follows the input sequence
    with pytest.raises(BlockError):
        blocks.pin_error(pins_raw(tmp_path / "swapped.raw", offset=-0.01, gain=0.0, swapped=True))
    with pytest.raises(BlockError):
        blocks.pin_error(pins_raw(tmp_path / "missing.raw", offset=-0.0013, gain=0.0,
                                  names=("v(inp)", "v(inn)", "v(a1p)", "v(inn_source)")))
    path = pins_raw(tmp_path / "cut.raw", offset=-0.0013, gain=0.0)
    path.write_bytes(path.read_bytes()[:-4000])
    with pytest.raises(BlockError):
        blocks.pin_error(path)


def plates_raw(path, sampling, dac, slow=None, names=None):
    """p2 pulses, and bottom plates that ramp linearly from (start, end) after p2's rise (seconds) in each
    measured clock: the sampling plates by 0.15 V, the DAC plates by 0.3 V in clocks with a shift only.
    slow = (node, clock, (start, end)) gives one plate of one clock a ramp of its own."""
    count = len(blocks.SEQUENCE)
    time = np.arange(0, count * PERIOD + STEP, STEP)
    rise = blocks.WINDOWS[1][0]
    phase = np.mod(time, PERIOD)
    clock = np.clip((phase - rise) / 0.1e-9, 0, 1) * np.clip((30.5e-9 - phase) / 0.1e-9, 0, 1) * 1.8
    waves = {"time": time, "v(p2)": clock}
    for node, ramp, size, sign in (("botsp", sampling, 0.15, 1), ("botsn", sampling, 0.15, -1),
                                   ("botdp", dac, 0.3, 1), ("botdn", dac, 0.3, -1)):
        value = np.full_like(time, 0.9)
        for n in range(count):
            if node.startswith("botd") and blocks.SEQUENCE[n][1] == 0:
                continue
            start, end = slow[2] if slow and slow[:2] == (node, n) else ramp
            within = (time >= n * PERIOD) & (time < (n + 1) * PERIOD)
            # half the rise's 0.1 ns edge, so that the delay counts from the 50% point
            local = time[within] - n * PERIOD - rise - 0.05e-9
            share = np.clip((local - start) / (end - start), 0, 1)
            value[within] = 0.9 + sign * size * (share - 1)
        waves[f"v(xint1.{node})"] = value
    if names:
        waves = {names.get(name, name): value for name, value in waves.items()}
    write_raw(path, waves)
    return path


def test_bottom_delays_count_from_p2s_rise_to_90_percent(tmp_path):
    delays = blocks.bottom_delays(plates_raw(tmp_path / "plates.raw", (0.2e-9, 0.6e-9), (0.3e-9, 1.3e-9)))
    assert delays.sampling == pytest.approx(0.56e-9, abs=0.02e-9)
    assert delays.dac == pytest.approx(1.2e-9, abs=0.02e-9)
    assert delays.lag == pytest.approx(0.64e-9, abs=0.03e-9)

    # a DAC faster than the sampling plates gives a negative lag
    early = blocks.bottom_delays(plates_raw(tmp_path / "early.raw", (0.5e-9, 2.5e-9), (0.1e-9, 0.5e-9)))
    assert early.lag == pytest.approx(0.46e-9 - 2.3e-9, abs=0.03e-9)


@pytest.mark.parametrize("node", ["botsp", "botsn"])
def test_bottom_delays_keep_the_slowest_sampling_plate_of_either_side(tmp_path, node):
    path = plates_raw(tmp_path / f"{node}.raw", (0.2e-9, 0.6e-9), (0.3e-9, 1.3e-9), slow=(node, 9, (0.2e-9, 2.2e-9)))
    delays = blocks.bottom_delays(path)
    assert delays.sampling == pytest.approx(2.0e-9, abs=0.02e-9)
    assert delays.dac == pytest.approx(1.2e-9, abs=0.02e-9)


@pytest.mark.parametrize("node", ["botdp", "botdn"])
def test_bottom_delays_keep_the_slowest_dac_plate_of_either_side(tmp_path, node):
    path = plates_raw(tmp_path / f"{node}.raw", (0.2e-9, 0.6e-9), (0.3e-9, 1.3e-9), slow=(node, 8, (0.3e-9, 3.3e-9)))
    assert blocks.bottom_delays(path).dac == pytest.approx(3.0e-9, abs=0.02e-9)


def test_bottom_delays_fail_on_missing_cut_or_unsettled_plates(tmp_path):
    with pytest.raises(BlockError):
        blocks.bottom_delays(plates_raw(tmp_path / "missing.raw", (0.2e-9, 0.6e-9), (0.3e-9, 1.3e-9),
                                        names={"v(xint1.botdn)": "v(xint1.topdn)"}))
    with pytest.raises(BlockError):
        blocks.bottom_delays(plates_raw(tmp_path / "noclock.raw", (0.2e-9, 0.6e-9), (0.3e-9, 1.3e-9),
                                        names={"v(p2)": "v(p1)"}))
    path = plates_raw(tmp_path / "cut.raw", (0.2e-9, 0.6e-9), (0.3e-9, 1.3e-9))
    path.write_bytes(path.read_bytes()[:-4000])
    with pytest.raises(BlockError):
        blocks.bottom_delays(path)


def test_shared_characterization_runs_once_for_the_same_inputs(tmp_path, monkeypatch):
    runs = []

    def characterize(folder, header, netlist, corner):
        runs.append(folder)
        (folder / "integrators.raw").write_text("waves")
        return ("blocks", len(runs)), {"details": True}

    monkeypatch.setattr(blocks, "SHARED", tmp_path / "shared")
    monkeypatch.setattr(blocks, "characterize", characterize)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".lib models tt\n")
    netlist.write_text("* The cells of bench model\n.subckt ota a b\n.ends\n")
    corner = blocks.Corner("tt", 1.8, 27.0)
    model_folder, agreement_folder, other_folder = (tmp_path / name for name in ("model", "agreement", "other"))
    for folder in (model_folder, agreement_folder, other_folder):
        folder.mkdir()

    first = blocks.characterize_shared(model_folder, header, netlist, corner)
    # signoff heads each bench's copy of the cells with the bench's name
    netlist.write_text("* The cells of bench agreement\n.subckt ota a b\n.ends\n")
    second = blocks.characterize_shared(agreement_folder, header, netlist, corner)
    assert first == second and runs == [model_folder]
    assert (agreement_folder / "integrators.raw").read_text() == "waves"
    assert "model" in (agreement_folder / "blocks_from.txt").read_text()

    # another cell netlist, as a planted fault gives, runs the benches again
    netlist.write_text("* The cells of bench model\n.subckt ota a b c\n.ends\n")
    blocks.characterize_shared(other_folder, header, netlist, corner)
    assert runs == [model_folder, other_folder]
