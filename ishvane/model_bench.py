import math
import os
import sys
from pathlib import Path

from ishvane import cpu, model
from ishvane.blocks import SWING, BlockError, Corner, characterize_shared
from ishvane.timing import DECIMATION, VR

SEED = 1
LEVEL_DBFS = -1.0
BINS = (17, 255)


def inband_dbfs(noise):
    """In-band share of a white noise of rms `noise` (VR) a sample, against a full-scale sine."""
    return 10 * math.log10(noise ** 2 / DECIMATION / 0.5)


def asymmetry_ppm(stage):
    return 1e6 * (stage.dac_plus - stage.dac_minus) / ((stage.dac_plus + stage.dac_minus) / 2)


def describe(corner, blocks, details):
    lines = [f"model: block benches at {corner.name}, {corner.vdd} V, {corner.temp} C"]
    for k, (transfer, stage) in enumerate(zip(details["transfers"], (blocks.first, blocks.second)), start=1):
        network = details["networks"][k]
        caps = ", ".join(f"{name} {value * 1e15:.1f} fF" for name, value in network.capacitors.items())
        total = sum(network.capacitors.values())
        lines += [
            f"model: integrator {k}: {caps}; feedback factor {network.feedback:.4f}, so the OTA input and "
            f"wiring add {(network.capacitors['ci'] / network.feedback - total) * 1e15:.0f} fF to the summing node",
            f"model: integrator {k}: tau {transfer.tau * 1e9:.3f} ns with the fastest output rate, {transfer.slew * 1e-6:.0f} V/us, gives "
            f"the shortfall at the window's end within {transfer.misfit * 1e6:.0f} ppm of VR; the output's tail "
            f"alone settles with {transfer.tail_tau * 1e9:.3f} ns",
            f"model: integrator {k}: input gain {transfer.input_gain:.5f}, "
            f"DAC +1 {transfer.dac_plus:.5f} VR, -1 {transfer.dac_minus:.5f} VR, largest residual of the clock-to-clock "
            f"fit {transfer.transfer_misfit * 1e6:.0f} ppm of VR",
            f"model: integrator {k}: residue leak {-transfer.leak:.2e} a clock from the transient, "
            f"{stage.leak:.2e} from the gain and (CS + CD)/CI that the model uses, drift {stage.drift * 1e6:.0f} ppm of VR a clock",
            f"model: integrator {k}: OTA output noise estimate {network.ota_noise * 1e6:.0f} uV rms from .noise",
        ]
    pins = details["pins"]
    lines.append(f"model: the x comparator reads the input pins {pins.offset * VR * 1e3:+.3f} mV from the source at zero "
                 f"input at the s1 strobe, {pins.least * VR * 1e3:+.3f} to {pins.most * VR * 1e3:+.3f} mV over the measured "
                 f"clocks, plus {pins.gain:+.2e} of the input; the offset is its unchopped error")
    delays = details["bottom_delays"]
    lines.append(f"model: integrator 1's bottom plates settle within 10% of their move {delays.sampling * 1e9:.3f} ns "
                 f"(sampling) and {delays.dac * 1e9:.3f} ns (DAC) after p2's rise, the slowest of each over the measured clocks")
    lines.append(f"model: guards at plus and minus {blocks.guard_threshold} VR, nominal and with no offset")
    lines.append(f"model: swing {SWING} VR, the budget's linear swing, which the OTA gain bench covers in both directions")
    return "\n".join(lines)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 1

    try:
        corner = Corner.from_environment()
        blocks, details = characterize_shared(folder, header, netlist, corner)
        about = {
            "corner": corner.name,
            "source": "block benches on this corner's netlists: extracted ota, switches, caps1 and bias, "
                      "schematic strongarm and caps2",
            "noise": "kT/C (8kT/C a sample) plus an OTA estimate from .noise",
            "swing": "the budget's 1.1 VR linear swing",
            "guards": "the nominal threshold with no offset; no guard block bench feeds the model yet",
            "x_error": "input pins less the source at the s1 strobe, at zero input, from the integrator transient",
        }
        (folder / "blocks.json").write_text(model.to_json(blocks, about=about))
        worst = model.worst_sndr(blocks, seed=SEED)
        residue = max(model.residue_peak(model.simulate(model.tone(LEVEL_DBFS, bin), blocks, seed=SEED))
                      for bin in BINS)
    except (BlockError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(describe(corner, blocks, details), file=sys.stderr)

    first, second = blocks.first, blocks.second
    print(f"sndr_db = {worst.sndr:.3f}")
    print(f"sndr_bin17_db = {worst.low_tone:.3f}")
    print(f"sndr_bin255_db = {worst.band_edge:.3f}")
    print(f"residue_pct = {100 * residue:.2f}")
    print(f"gain1_db = {20 * math.log10(first.gain):.2f}")
    print(f"gain2_db = {20 * math.log10(second.gain):.2f}")
    print(f"tau1_ns = {first.tau * 1e9:.4f}")
    print(f"tau2_ns = {second.tau * 1e9:.4f}")
    print(f"tail_tau1_ns = {details['transfers'][0].tail_tau * 1e9:.4f}")
    print(f"dac1_asymmetry_ppm = {asymmetry_ppm(first):.1f}")
    print(f"dac2_asymmetry_ppm = {asymmetry_ppm(second):.1f}")
    print(f"offset_mv = {blocks.offsets[0] * VR * 1e3:.3f}")
    print(f"x_error_mv = {blocks.x_error * VR * 1e3:.4f}")
    print(f"input_offset1_mv = {first.drift * VR * 1e3:.4f}")
    print(f"input_offset2_mv = {second.drift * VR * 1e3:.4f}")
    print(f"noise_estimate_dbfs = {inband_dbfs(first.noise):.2f}")
    delays = details["bottom_delays"]
    print(f"bottom_sampling1_ns = {delays.sampling * 1e9:.3f}")
    print(f"bottom_dac1_ns = {delays.dac * 1e9:.3f}")
    print(f"dac_lag1_ns = {delays.lag * 1e9:.3f}")
    print(f"cpu_s = {cpu.used_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
