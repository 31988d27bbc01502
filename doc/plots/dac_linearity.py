#!/usr/bin/env python3
"""Heat DAC DNL and INL against code, from the dac bench's per-code figures (doc/plots/dac_linearity.png)."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pngsave  # noqa: E402
from runlog import need, read_figures  # noqa: E402

CODES = range(16)
STATES = ("heat", "dummy")


def per_code(log):
    """DNL (codes 1 to 15) and INL (codes 0 to 15) of each steering state from one run's log."""
    figures = read_figures(log)
    curves = {}
    for state in STATES:
        dnl = need(figures, [f"dnl_{state}_lsb_{code}" for code in CODES[1:]], log)
        inl = need(figures, [f"inl_{state}_lsb_{code}" for code in CODES], log)
        curves[state] = (dnl, inl)
    return curves


def run_logs(folder):
    """The run logs of the dac bench under a signoff sim output folder, one for each corner or sample."""
    logs = sorted(Path(folder).glob("spec/dac/*/run.log"))
    if not logs:
        raise FileNotFoundError(f"no dac run under {folder}")
    return logs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("nominal", help="signoff sim output folder of the dac bench without samples")
    parser.add_argument("--seeds", help="output folder of the same bench with its mismatch seeds")
    parser.add_argument("--label", required=True, help="the run, command and commit, printed on the plot")
    parser.add_argument("--out", default=str(Path(__file__).with_name("dac_linearity.png")))
    args = parser.parse_args()

    nominal = run_logs(args.nominal)
    if len(nominal) != 1:
        sys.exit(f"{args.nominal} holds {len(nominal)} dac runs, expected one corner without samples")
    curves = per_code(nominal[0])
    seeds = [per_code(log) for log in run_logs(args.seeds)] if args.seeds else []

    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for index, seed in enumerate(seeds):
        for state, style in zip(STATES, ("-", ":")):
            dnl, inl = seed[state]
            label = f"{len(seeds)} mismatch seeds" if index == 0 and state == "heat" else None
            dnl_axes.plot(CODES[1:], dnl, style, color="0.75", linewidth=0.8, label=label)
            inl_axes.plot(CODES, inl, style, color="0.75", linewidth=0.8)
    for state, marker in zip(STATES, ("o", "x")):
        dnl, inl = curves[state]
        dnl_axes.plot(CODES[1:], dnl, marker + "-", color="C0" if state == "heat" else "C1",
                      markersize=4, label=f"nominal, {state} load")
        inl_axes.plot(CODES, inl, marker + "-", color="C0" if state == "heat" else "C1", markersize=4)

    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code (word)")
    inl_axes.set_xticks(list(CODES))
    for axes in (dnl_axes, inl_axes):
        axes.axhline(0, color="black", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
    dnl_axes.legend(fontsize=7, loc="best")
    figure.suptitle("Heat DAC static linearity (schematic)", fontsize=10)
    figure.text(0.01, 0.005, args.label, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    pngsave.save(figure, args.out)


if __name__ == "__main__":
    main()
