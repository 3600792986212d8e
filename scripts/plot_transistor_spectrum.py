import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, ".")
from ishvane import measure, rawfile
from ishvane.timing import CODE_READ_INSTANT, PERIOD, RESET_CLOCKS, SINE_CLOCKS

BAND = 250e3


def spectrum(y):
    """Hann-windowed spectrum of the output codes in dB of full scale, one-sided."""
    window = np.hanning(len(y))
    amplitude = 2 * np.abs(np.fft.rfft((y - np.mean(y)) * window)) / np.sum(window)
    return np.fft.rfftfreq(len(y), PERIOD), 20 * np.log10(np.maximum(amplitude, 1e-12))


def main(raw_path, png_path, title):
    waves = rawfile.read(raw_path)
    time = rawfile.signal(waves, "time")
    vdd = float(np.median(rawfile.signal(waves, "v(vdd)")))
    bits = [rawfile.signal(waves, f"v(y{index})") for index in (3, 2, 1, 0)]
    y = measure.codes(time, bits, measure.clock_instants(RESET_CLOCKS, SINE_CLOCKS, CODE_READ_INSTANT), vdd) / 2
    frequency, level = spectrum(y)

    # sinc3 output at every clock after it settles, before the division by 32
    filtered_frequency, filtered = spectrum(measure.sinc3(y)[measure.SINC3_SETTLE:])

    tone = np.argmax(level[frequency <= 1.001 * BAND])
    print(f"{len(y)} codes, bin spacing {frequency[1] / 1e3:.1f} kHz, "
          f"tone {level[tone]:.2f} dBFS at {frequency[tone] / 1e3:.0f} kHz")

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx(frequency[1:] / 1e6, level[1:], linewidth=0.8, label="Y/2")
    axis.semilogx(filtered_frequency[1:] / 1e6, filtered[1:], linewidth=0.8, label="sinc3(Y/2), every clock")
    axis.legend(fontsize=7, loc="lower left")
    axis.axvline(BAND / 1e6, color="gray", linestyle=":")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS (Hann)")
    axis.set_ylim(-100, 5)
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
