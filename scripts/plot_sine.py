import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, ".")
from ishvane import measure, rawfile
from ishvane.timing import CODE_READ_INSTANT, PERIOD, RESET_CLOCKS, VR

FIRST_CLOCK = RESET_CLOCKS + 4
CLOCKS = 12


def main(raw_path, png_path, title):
    waves = rawfile.read(raw_path)
    time = waves["time"]
    node = lambda name: waves[f"v({name})"]
    vdd = float(np.median(node("vdd")))
    start, stop = FIRST_CLOCK * PERIOD, (FIRST_CLOCK + CLOCKS) * PERIOD
    window = (time >= start) & (time <= stop)
    clock = (time[window] - start) / PERIOD

    bits = [node(f"y{index}") for index in (3, 2, 1, 0)]
    reads = measure.clock_instants(FIRST_CLOCK, CLOCKS, CODE_READ_INSTANT)
    code = measure.codes(time, bits, reads, vdd)

    figure, axes = plt.subplots(4, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(clock, (node("xmod.a1p") - node("xmod.a1n"))[window] / VR, label="a1")
    axes[0].plot(clock, (node("xmod.a2p") - node("xmod.a2n"))[window] / VR, label="a2")
    axes[0].axhline(1.1, color="gray", linestyle=":")
    axes[0].axhline(-1.1, color="gray", linestyle=":")
    axes[0].set_ylabel("residue / VR")
    axes[0].legend(loc="upper right", fontsize=8)

    shift1 = (node("xmod.t1p") - node("xmod.t1n"))[window] / vdd
    shift2 = (node("xmod.t2p") - node("xmod.t2n"))[window] / vdd
    axes[1].plot(clock, shift1, label="t1")
    axes[1].plot(clock, shift2, label="t2", linestyle="--")
    axes[1].set_ylabel("shift")
    axes[1].legend(loc="upper right", fontsize=8)

    axes[2].step((reads - start) / PERIOD, code, where="post")
    axes[2].set_ylabel("Y")

    axes[3].plot(clock, node("xmod.chop")[window] / vdd)
    axes[3].set_ylabel("chop")
    axes[3].set_xlabel(f"clock after clock {FIRST_CLOCK}")

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
