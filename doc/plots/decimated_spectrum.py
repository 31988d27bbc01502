#!/usr/bin/env python3
"""Spectrum of the decimated words for the model's -6 dBFS record, from a model bench's log."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
import model_curves  # noqa: E402
import pngsave  # noqa: E402
from seiro import blocks, decimator, model  # noqa: E402

WORD_RATE = decimator.CLOCK / (decimator.SINC_FACTOR * decimator.FIR_FACTOR)
WORDS_KEPT = model.RECORD // (decimator.SINC_FACTOR * decimator.FIR_FACTOR)


def decimated(loop):
    """The record's bits and its last WORDS_KEPT words as fractions of full scale, with the words' SNDR."""
    bits = model.sine_bits(loop)
    try:
        words, _ = decimator.decimate(bits)
    except decimator.DecimatorError as error:
        raise model_curves.CurveError(f"decimator: {error}") from None
    if len(words) < WORDS_KEPT:
        raise model_curves.CurveError(f"{len(words)} words, fewer than the {WORDS_KEPT} of the record")
    values = words[-WORDS_KEPT:] / decimator.FULL_SCALE
    return bits, values, model.sndr_db(values, decimator.FIR_FACTOR, shortest=WORDS_KEPT)


def check_decimated(sndr, text):
    """The words' SNDR must match the log's decimated_sndr_db as closely as the bits' SNDR matches."""
    try:
        printed = blocks.figures(text, ["decimated_sndr_db"])["decimated_sndr_db"]
    except blocks.BlockError as error:
        raise model_curves.CurveError(f"model log: {error}") from None
    if abs(sndr - printed) > model_curves.SNDR_TOLERANCE_DB:
        raise model_curves.CurveError(f"rebuilt decimated SNDR {sndr:.3f} dB differs from the log's {printed:.3f} dB")
    return printed


def in_decibels(power, full_scale):
    return 10 * np.log10(power / full_scale + 1e-30)


def draw(bits, values, sndr, label, path):
    full_scale = 0.5
    power = model.spectrum(values, shortest=WORDS_KEPT)
    frequency = np.arange(len(power)) * WORD_RATE / len(values)

    # The bits span the same 13.1 ms as the words, so both spectra have bins of the same width.
    bit_values = 2.0 * bits[model.LEAD_CLOCKS:] - 1.0
    bit_power = model.spectrum(bit_values)
    bit_frequency = np.arange(len(bit_power)) / (len(bit_values) * model.PERIOD)
    shown = bit_frequency <= frequency[-1]

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.plot(bit_frequency[shown] * 1e-3, in_decibels(bit_power[shown], full_scale), color="0.7", linewidth=0.5,
              label="modulator bits, same record")
    axes.plot(frequency * 1e-3, in_decibels(power, full_scale), color="tab:blue", linewidth=0.8,
              label=f"{WORDS_KEPT} words, SNDR {sndr:.2f} dB")
    axes.axvline(model.BAND * 1e-3, color="black", linestyle="--", linewidth=0.8,
                 label=f"band edge {model.BAND / 1e3:.2f} kHz")
    axes.set_xlim(0, frequency[-1] * 1e-3)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("Frequency (kHz), words at 39.06 kS/s")
    axes.set_ylabel("Power per bin (dBFS)")
    axes.set_title(f"Decimated spectrum at −6 dBFS, Blackman-Harris, bins of {frequency[1]:.1f} Hz\n{label}",
                   fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    pngsave.save(figure, path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="command.log of a model bench run")
    parser.add_argument("--label", required=True, help="the run, command and commit, printed on the plot")
    parser.add_argument("--out", default=str(HERE / "decimated_spectrum.png"))
    args = parser.parse_args()

    log = Path(args.log)
    if not log.is_file():
        sys.exit(f"decimated_spectrum: {log} is missing")
    text = log.read_text()
    try:
        loop, pixel, printed = model_curves.rebuild(text)
        bit_sndr, _ = model_curves.check_results(loop, pixel, printed)
        bits, values, sndr = decimated(loop)
        logged = check_decimated(sndr, text)
    except model_curves.CurveError as error:
        sys.exit(f"decimated_spectrum: {log}: {error}")
    print(f"sndr_db = {bit_sndr:.3f} (log {printed['sndr_db']:.3f})")
    print(f"decimated_sndr_db = {sndr:.3f} (log {logged:.3f})")
    draw(bits, values, sndr, args.label, args.out)


if __name__ == "__main__":
    main()
