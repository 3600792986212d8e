import argparse
import dataclasses
import itertools
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, ".")
from ishvane import model, residue_check
from ishvane.difference import NO_GUARDS
from ishvane.model import Integrator

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
LEVELS = np.arange(-60, 1, 2.0)
THREE_SIGMA = 0.04


def worst_at(level, blocks, shifting):
    figures = []
    for bin in (model.LOW_TONE_BIN, model.BAND_EDGE_BIN):
        record = model.simulate(model.tone(level, bin), blocks, shifting=shifting)
        figures.append(model.sndr_db(record.y, bin))
    return min(figures)


def level_sweep(arguments):
    if arguments.blocks:
        blocks = model.load(arguments.blocks)
        label = f"blocks of {arguments.blocks}"
    else:
        blocks = model.IDEAL
        label = "ideal blocks"

    shifting = [worst_at(level, blocks, True) for level in LEVELS]
    conventional = [worst_at(level, blocks, False) for level in LEVELS]

    print(f"model, {label}; SNDR in 250 kHz, lower of bins 17 and 255")
    print(f"{'level (dBFS)':>12} {'shifting (dB)':>14} {'conventional (dB)':>18}")
    for level, first, second in zip(LEVELS, shifting, conventional):
        print(f"{level:12.0f} {first:14.1f} {second:18.1f}")

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(LEVELS, shifting, "o-", markersize=3, label="output shifting")
    axes.plot(LEVELS, conventional, "s-", markersize=3, label="shifting disabled, states clipped at 1.1 VR")
    axes.axhline(62, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 250 kHz, lower of bins 17 and 255 (dB)", fontsize=8)
    axes.set_title(f"Model, {label}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


def spectrum_db(y):
    window = np.hanning(model.POINTS + 1)[: model.POINTS]
    spectrum = np.abs(np.fft.rfft(y * window)) ** 2
    return 10 * np.log10(spectrum / spectrum.max() + 1e-30)


def spectra(arguments):
    root = Path(arguments.root)
    blocks = {}
    for corner in CORNERS:
        path = root / corner / "blocks.json"
        if not path.is_file():
            sys.exit(f"no blocks for {corner}: {path} is missing")
        blocks[corner] = model.load(path)

    frequency = np.arange(model.POINTS // 2 + 1) * 16e6 / model.POINTS
    figure, axes = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    print(f"model, blocks of {root}/CORNER/blocks.json; -1 dBFS, SNDR in 250 kHz")
    print(f"{'corner':>8} {'bin 17 (dB)':>12} {'bin 255 (dB)':>13} {'sndr (dB)':>10}")
    for corner, corner_blocks in blocks.items():
        result = model.worst_sndr(corner_blocks)
        print(f"{corner:>8} {result.low_tone:12.1f} {result.band_edge:13.1f} {result.sndr:10.1f}")
        for axis, bin, figure_db in zip(axes, (model.LOW_TONE_BIN, model.BAND_EDGE_BIN), result[:2]):
            record = model.simulate(model.tone(model.LEVEL_DBFS, bin), corner_blocks)
            axis.semilogx(frequency[1:], spectrum_db(record.y)[1:], linewidth=0.5, label=f"{corner}, {figure_db:.1f} dB")

    for axis, bin in zip(axes, (model.LOW_TONE_BIN, model.BAND_EDGE_BIN)):
        axis.axvline(250e3, color="gray", linestyle="--", linewidth=0.8)
        axis.set_ylim(-160, 5)
        axis.set_ylabel("dB of the tone")
        axis.set_title(f"Model at each corner's blocks, -1 dBFS at bin {bin}", fontsize=9)
        axis.legend(fontsize=7, loc="lower right")
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)


def residue_peaks(blocks, x, offsets_set, chopped=True, threshold=None):
    peaks = []
    for offsets in offsets_set:
        changed = dataclasses.replace(blocks, offsets=offsets)
        if threshold is not None:
            changed = dataclasses.replace(changed, guard_threshold=threshold)
        peaks.append(model.residue_peak(model.simulate(x, changed, chopped=chopped)))
    return max(peaks)


def population_review():
    dies = residue_check.random_dies()
    corners = residue_check.corner_dies()
    print(f"\nresidue check, difference equations: {dies.count} fixed-seed dies (seed {residue_check.SEED}) and "
          f"{corners.count} dies at every sign of 3 sigma on the nine offsets")
    print(f"sigma: comparators {residue_check.COMPARATOR_SIGMA / residue_check.MV:.1f} mV, guards "
          f"{residue_check.GUARD_SIGMA / residue_check.MV:.1f} mV, integrators "
          + ", ".join(f"{value / residue_check.MV:.2f} mV" for value in residue_check.INTEGRATOR_SIGMAS) + "; "
          f"systematic: comparators {residue_check.COMPARATOR_OFFSET / residue_check.MV:+.3f} mV, x error "
          f"{residue_check.X_ERROR / residue_check.MV:+.4f} mV, integrators "
          + ", ".join(f"{value / residue_check.MV:+.3f} mV" for value in residue_check.INPUT_OFFSETS))
    print(f"{'dies':>22} {'guards':>8} {'over 1.10 VR':>13} {'worst (VR)':>11} {'at':>6}")
    for label, population, threshold in (("random", dies, model.GUARD_THRESHOLD), ("random", dies, NO_GUARDS),
                                         ("every sign of 3 sigma", corners, model.GUARD_THRESHOLD)):
        result = residue_check.summary(residue_check.peaks(population, threshold))
        guards = "yes" if threshold == model.GUARD_THRESHOLD else "no"
        print(f"{label:>22} {guards:>8} {result.failing:>6} of {result.dies:<4} {result.worst:11.4g} {result.where:>6}")


def review(arguments):
    blocks = model.load(arguments.blocks) if arguments.blocks else model.GUARDED
    label = f"blocks of {arguments.blocks}" if arguments.blocks else "ideal blocks with guards"
    print(f"model, {label}")

    equal = [(THREE_SIGMA,) * 3, (-THREE_SIGMA,) * 3]
    every = [tuple(THREE_SIGMA * sign for sign in signs) for signs in itertools.product((1, -1), repeat=3)]
    inputs = {
        "-1 dBFS, bin 3": model.tone(-1, 3),
        "+0.01 FS DC": np.full(model.POINTS, 0.01),
        "-0.01 FS DC": np.full(model.POINTS, -0.01),
        "+0.00003 FS DC": np.full(model.POINTS, 3e-5),
    }
    print("\nresidue peak (VR), 24 mV on all three comparators, 16384 clocks")
    print(f"{'input':>16} {'equal signs':>12} {'any signs':>10} {'no guards':>10} {'unchopped':>10}")
    for name, x in inputs.items():
        print(
            f"{name:>16} {residue_peaks(blocks, x, equal):12.3f} {residue_peaks(blocks, x, every):10.3f}"
            f" {residue_peaks(blocks, x, every, threshold=NO_GUARDS):10.3g}"
            f" {residue_peaks(blocks, x, every, chopped=False, threshold=NO_GUARDS):10.3g}"
        )

    population_review()

    print("\nSNDR (dB) at -1 dBFS with integrator 1's +1 step larger than its -1 step")
    print(f"{'asymmetry':>10} {'bin 17':>8} {'bin 255':>8} {'sndr':>8}")
    for asymmetry in (0.0, 0.0003, 0.001, 0.01):
        first = Integrator(**{**vars(blocks.first), "dac_plus": 1 + asymmetry / 2, "dac_minus": 1 - asymmetry / 2})
        result = model.worst_sndr(dataclasses.replace(blocks, first=first))
        print(f"{asymmetry:10.2%} {result.low_tone:8.1f} {result.band_edge:8.1f} {result.sndr:8.1f}")

    print("\nSNDR (dB) at -1 dBFS with both OTAs at DC gain A (leak (CS + CD)/(CI A))")
    print(f"{'A (dB)':>8} {'bin 17':>8} {'bin 255':>8} {'sndr':>8}")
    for gain_db in (80, 70, 66, 62.2, 60, 45, 40):
        stages = [Integrator(**{**vars(stage), "gain": 10 ** (gain_db / 20)}) for stage in (blocks.first, blocks.second)]
        result = model.worst_sndr(dataclasses.replace(blocks, first=stages[0], second=stages[1]))
        print(f"{gain_db:8.1f} {result.low_tone:8.1f} {result.band_edge:8.1f} {result.sndr:8.1f}")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)

    level = commands.add_parser("level")
    level.add_argument("--blocks")
    level.add_argument("output")
    level.set_defaults(run=level_sweep)

    corners = commands.add_parser("spectra")
    corners.add_argument("root")
    corners.add_argument("output")
    corners.set_defaults(run=spectra)

    figures = commands.add_parser("review")
    figures.add_argument("--blocks")
    figures.set_defaults(run=review)

    arguments = parser.parse_args()
    arguments.run(arguments)


if __name__ == "__main__":
    main()
