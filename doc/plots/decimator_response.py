#!/usr/bin/env python3
"""Amplitude response of the decimation filter from the bit-true reference's coefficients (doc/plots/decimator_response.png)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent.parent))
import pngsave  # noqa: E402
from seiro import decimator  # noqa: E402

OUTPUT_RATE = decimator.CLOCK / (decimator.SINC_FACTOR * decimator.FIR_FACTOR)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--label", required=True, help="the source and commit, printed on the plot")
    parser.add_argument("--out", default=str(HERE / "decimator_response.png"))
    args = parser.parse_args()

    wide = np.linspace(0, 200e3, 4001)
    band = np.linspace(0, decimator.BAND, 1001)
    figure, (wide_axes, band_axes) = plt.subplots(2, 1, figsize=(6.4, 5.2))

    wide_axes.plot(wide * 1e-3, 20 * np.log10(np.maximum(decimator.response(wide), 1e-8)), linewidth=0.9,
                   label="sinc3 and FIR")
    wide_axes.plot(wide * 1e-3, 20 * np.log10(np.maximum(np.abs(decimator.sinc_droop(wide)), 1e-8)), ":",
                   color="0.5", linewidth=0.9, label="sinc3 alone")
    # bands that fold into the signal band at the output rate
    for multiple in range(1, 6):
        centre = multiple * OUTPUT_RATE * 1e-3
        wide_axes.axvspan(centre - decimator.BAND * 1e-3, centre + decimator.BAND * 1e-3, color="0.9")
    wide_axes.axvspan(0, decimator.BAND * 1e-3, color="#d8e8f8")
    wide_axes.set_ylim(-140, 5)
    wide_axes.set_xlim(0, 200)
    wide_axes.set_xlabel("frequency (kHz); shaded: the band and what folds into it")
    wide_axes.set_ylabel("gain (dB)")
    wide_axes.legend(fontsize=7, loc="upper right")

    band_axes.plot(band * 1e-3, 20 * np.log10(decimator.response(band)), linewidth=0.9, label="sinc3 and FIR")
    band_axes.plot(band * 1e-3, 20 * np.log10(decimator.sinc_droop(band)), ":", color="0.5", linewidth=0.9,
                   label="sinc3 alone")
    band_axes.set_xlim(0, decimator.BAND * 1e-3)
    band_axes.set_ylim(-0.8, 0.1)
    band_axes.set_xlabel("frequency (kHz)")
    band_axes.set_ylabel("gain (dB)")
    band_axes.legend(fontsize=7, loc="lower left")
    for axes in (wide_axes, band_axes):
        axes.grid(True, linewidth=0.3)

    figure.suptitle("Decimation filter, 5 MHz to 39.06 kS/s", fontsize=10)
    figure.text(0.01, 0.005, args.label, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    pngsave.save(figure, args.out)


if __name__ == "__main__":
    main()
