#!/usr/bin/env python3
"""Spectrum, SNDR against input level and closed-loop step of the behavioural model, from a model bench's log."""
import argparse
import math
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
import pngsave  # noqa: E402
from seiro import blocks, model  # noqa: E402

# what blocks.simulate hands to the model, as benches/model.py prints it
BLOCK_FIGURES = blocks.OTA_FIGURES + list(blocks.HEAT_FIGURES) + [
    "cds_gain", "int1_offset_mv",
    "noise_ota_uv", "noise_ktc_sampling_uv", "noise_ktc_storage_uv", "input_noise_uv",
    "cs_ff", "cwp_ff", "cst_ff", "ci_ff", "summing_ff",
    "cmp_offset_mv", "cmp_hysteresis_mv",
]

# The SNDR of one seeded record is chaotic in the block figures: half a unit in the sixth digit
# of int1_offset_mv at ss_cold (commit 228269c) moved it by 0.25 dB. Logs before the bench printed
# its block figures in full held six digits, so the rebuilt loop is held to 0.5 dB of the log,
# and its parameters closely.
PARAMETER_TOLERANCE = 2e-5
SNDR_TOLERANCE_DB = 0.5
SETTLE_TOLERANCE_MS = 0.01

# finer near full scale, where the loop overloads and the swing clips
LEVELS_DBFS = np.concatenate([np.arange(-100.0, -10.0, 2.5), np.arange(-10.0, 0.1, 0.5)])
CLIP_SHOWS_DB = 0.1
STEP_W = 1e-6
STEP_BEFORE = 0.4e-3
STEP_AFTER = 3e-3
SETTLE_BAND = 0.05

# further noise seeds, for the spread of the SNDR at -6 dBFS
SPREAD_SEEDS = [model.NOISE_SEED + k for k in range(1, 11)]


class CurveError(ValueError):
    pass


def rebuild(text):
    """Loop and Pixel from a model bench's log, checked against the parameters and results it prints."""
    try:
        figures = blocks.figures(text, BLOCK_FIGURES)
        loop = model.Loop(figures)
        pixel = model.Pixel(figures["heat_fj"])
    except (blocks.BlockError, model.ModelError, KeyError) as error:
        raise CurveError(f"cannot rebuild the model: {error}") from None

    # parameters that the bench prints after the block figures
    checked = [name for name in loop.parameters if name not in figures]
    checked += ["heat_per_bit_working_fj", "thermal_loop_gain"]
    try:
        printed = blocks.figures(text, checked + ["sndr_db", "settle_ms"])
    except blocks.BlockError as error:
        raise CurveError(f"model log: {error}") from None
    rebuilt = dict(loop.parameters, heat_per_bit_working_fj=pixel.energy * 1e15, thermal_loop_gain=pixel.loop_gain)
    for name in checked:
        if not math.isclose(rebuilt[name], printed[name], rel_tol=PARAMETER_TOLERANCE, abs_tol=1e-9):
            raise CurveError(f"rebuilt {name} of {rebuilt[name]:.6g} differs from the log's {printed[name]:.6g}")
    return loop, pixel, printed


def check_results(loop, pixel, printed):
    """SNDR and settling of the rebuilt model, which must match those that the log prints."""
    sndr = model.model_sndr(loop)
    if abs(sndr - printed["sndr_db"]) > SNDR_TOLERANCE_DB:
        raise CurveError(f"rebuilt SNDR {sndr:.3f} dB differs from the log's {printed['sndr_db']:.3f} dB")
    settle = pixel.settle_ms(loop)
    if not abs(settle - printed["settle_ms"]) <= SETTLE_TOLERANCE_MS:
        raise CurveError(f"rebuilt settling {settle:.4f} ms differs from the log's {printed['settle_ms']:.4f} ms")
    return sndr, settle


def signal_and_rest(values, frequency_bin=model.SINE_BIN):
    """band_powers with the signal taken at the known bin, which the largest bin is not at low levels."""
    power = model.spectrum(values)
    edge = len(values) // (2 * model.OSR)
    inside = np.zeros(len(power), dtype=bool)
    inside[frequency_bin - model.SIGNAL_BINS:frequency_bin + model.SIGNAL_BINS + 1] = True
    signal = float(np.sum(power[inside]))
    band = slice(model.DC_BINS, edge + 1)
    rest = float(np.mean(power[band][~inside[band]])) * edge
    return signal, rest


def output(loop, amplitude, seed=model.NOISE_SEED):
    bits, _, _ = loop.run(model.sine_input(amplitude=amplitude), seed=seed)
    return (2.0 * bits[model.LEAD_CLOCKS:] - 1.0) * model.VREF


def level_sweep(loop, levels=LEVELS_DBFS):
    result = []
    for level in levels:
        signal, rest = signal_and_rest(output(loop, model.VREF * 10 ** (level / 20)))
        result.append(10 * math.log10(signal / rest))
    return np.array(result)


def clipping_onset(clipped, free, shows=CLIP_SHOWS_DB):
    """Index of the first level at which clipping at the swing moves the SNDR by more than shows, or None."""
    moved = np.nonzero(np.abs(np.asarray(clipped) - np.asarray(free)) > shows)[0]
    return int(moved[0]) if len(moved) else None


def unclipped(loop):
    free = model.Loop.__new__(model.Loop)
    free.__dict__.update(loop.__dict__)
    free.int1 = loop.int1.copy()
    free.int2 = loop.int2.copy()
    free.int1[model.CLIP] = free.int2[model.CLIP] = 1e30
    return free


def draw_spectrum(loop, label, path):
    values = output(loop, model.SINE_AMPLITUDE)
    sndr = model.sndr_db(values)
    power = model.spectrum(values)
    frequency = np.arange(len(power)) / (len(values) * model.PERIOD)
    full_scale = model.VREF ** 2 / 2
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), color="tab:blue", linewidth=0.5,
                  label=f"−6 dBFS, SNDR {sndr:.1f} dB")
    axes.axvline(model.BAND, color="black", linestyle="--", linewidth=0.8, label=f"band edge {model.BAND / 1e3:.2f} kHz")
    axes.set_xlim(frequency[1], frequency[-1])
    axes.set_ylim(-180, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power per bin (dBFS)")
    axes.set_title(f"Model output spectrum, 2^16 bits, Blackman-Harris\n{label}", fontsize=8)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    pngsave.save(figure, path)
    plt.close(figure)


def draw_levels(loop, label, path):
    sndr = level_sweep(loop)
    free = level_sweep(unclipped(loop))
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.plot(LEVELS_DBFS, free, color="grey", linestyle="--", linewidth=0.8, label="no clipping")
    axes.plot(LEVELS_DBFS, sndr, color="tab:blue", marker="o", markersize=3, linewidth=1.0,
              label="clipping at the measured swing")
    onset = clipping_onset(sndr, free)
    if onset is not None:
        axes.axvline(LEVELS_DBFS[onset], color="tab:red", linestyle=":", linewidth=0.8,
                     label=f"clipping costs > {CLIP_SHOWS_DB} dB from {LEVELS_DBFS[onset]:.1f} dBFS")
    best = int(np.argmax(sndr))
    axes.plot([], [], " ", label=f"peak {sndr[best]:.1f} dB at {LEVELS_DBFS[best]:.1f} dBFS")

    # the last 10 dB, where overload and clipping show
    zoom = axes.inset_axes([0.6, 0.1, 0.37, 0.45])
    near = LEVELS_DBFS >= -10.0
    zoom.plot(LEVELS_DBFS[near], free[near], color="grey", linestyle="--", linewidth=0.8)
    zoom.plot(LEVELS_DBFS[near], sndr[near], color="tab:blue", marker="o", markersize=2, linewidth=1.0)
    if onset is not None:
        zoom.axvline(LEVELS_DBFS[onset], color="tab:red", linestyle=":", linewidth=0.8)
    zoom.set_xlim(-10.0, 0.0)
    zoom.set_ylim(50, 90)
    zoom.tick_params(labelsize=7)
    zoom.grid(True, linewidth=0.3)

    axes.set_xlabel("Input level (dBFS, 1.0 V differential full scale)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"Model SNDR against input level, same seeded noise\n{label}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    pngsave.save(figure, path)
    plt.close(figure)
    return sndr, free


def draw_step(loop, pixel, label, path):
    rise = pixel.step_response(loop, STEP_W, STEP_BEFORE, STEP_AFTER, model.NOISE_SEED + 1)
    settle = pixel.settle_ms(loop, STEP_W, STEP_BEFORE, STEP_AFTER, SETTLE_BAND)
    first = int(round(STEP_BEFORE / model.PERIOD))
    initial = np.mean(rise[first - 1000:first])
    final = np.mean(rise[-2500:])
    change = final - initial
    time_ms = (np.arange(len(rise)) - first) * model.PERIOD * 1e3
    kept = slice(None, None, 8)

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.plot(time_ms[kept], (rise[kept] - initial) * 1e3, color="tab:blue", linewidth=0.6,
              label="pixel rise, one point in 8 clocks")
    axes.axhspan((change * (1 - SETTLE_BAND)) * 1e3, (change * (1 + SETTLE_BAND)) * 1e3, color="tab:green",
                 alpha=0.2, label="final ± 5%")
    if math.isfinite(settle):
        axes.axvline(settle, color="black", linestyle="--", linewidth=0.8, label=f"settled in {settle:.3f} ms")
    axes.set_xlim(time_ms[0], time_ms[-1])
    axes.set_xlabel("Time from the 1 µW optical step (ms)")
    axes.set_ylabel("Pixel rise (mK)")
    axes.set_title(f"Model closed-loop step, loop gain {pixel.loop_gain:.1f}\n{label}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    pngsave.save(figure, path)
    plt.close(figure)
    return change


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="command.log of a model bench run")
    parser.add_argument("--label", required=True, help="the run, command and commit, printed on the plots")
    parser.add_argument("--out", default=str(HERE), help="folder for the three PNGs")
    args = parser.parse_args()

    log = Path(args.log)
    if not log.is_file():
        sys.exit(f"model_curves: {log} is missing")
    try:
        loop, pixel, printed = rebuild(log.read_text())
        sndr, settle = check_results(loop, pixel, printed)
    except CurveError as error:
        sys.exit(f"model_curves: {log}: {error}")
    print(f"sndr_db = {sndr:.3f} (log {printed['sndr_db']:.3f})")
    print(f"settle_ms = {settle:.4f} (log {printed['settle_ms']:.4f})")
    spread = [model.model_sndr(loop, seed=seed) for seed in SPREAD_SEEDS]
    print(f"sndr_seeds_db = {min(spread):.2f} to {max(spread):.2f}, mean {np.mean(spread):.2f}, "
          f"sigma {np.std(spread, ddof=1):.2f} over {len(spread)} further seeds")
    out = Path(args.out)

    draw_spectrum(loop, args.label, out / "model_spectrum.png")

    levels, free = draw_levels(loop, args.label, out / "model_sndr_level.png")
    onset = clipping_onset(levels, free)
    print(f"clipping_onset_dbfs = {LEVELS_DBFS[onset] if onset is not None else 'none'}")
    best = int(np.argmax(levels))
    print(f"peak_sndr_db = {levels[best]:.2f} at {LEVELS_DBFS[best]:.1f} dBFS")
    for level, clipped, plain in zip(LEVELS_DBFS, levels, free):
        print(f"#   {level:6.1f} dBFS  {clipped:7.2f} dB  {plain:7.2f} dB without clipping")

    change = draw_step(loop, pixel, args.label, out / "model_step.png")
    print(f"step_rise_mk = {change * 1e3:.1f}")


if __name__ == "__main__":
    main()
