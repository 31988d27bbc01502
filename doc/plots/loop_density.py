#!/usr/bin/env python3
"""Ones-density of the loop bench's transistor runs beside the ideal line (doc/plots/loop_density.png)."""
import argparse
import importlib.util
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
from runlog import need, read_figures  # noqa: E402
from seiro import loopmeasure as lm  # noqa: E402

# The test step adds a quarter of full scale at the working-point input, as 0.25 V at the signal input.
STEP_VOLTS = 0.25
FULL_SCALE = 1.0
MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}


def loop_runs():
    """The runs' inputs, taken from the loop bench itself so that the plot follows any change there."""
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.RUNS, bench.COUNT_CLOCKS


def effective_input(settings):
    """Input in volts differential that gives the run's ideal density, working point and step included."""
    return settings["signal"] + settings["working_point"] / 4 + (STEP_VOLTS if settings["step"] else 0.0)


def corner_log(folder, corner):
    """command.log of one corner's loop run: in the folder itself, in FOLDER/CORNER, or in signoff sim's layout."""
    folder = Path(folder)
    for candidate in (folder / "command.log", folder / corner / "command.log",
                      folder / "spec" / "loop" / corner / "command.log"):
        if candidate.is_file():
            return candidate
    raise FileNotFoundError(f"no loop command.log of {corner} under {folder}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER",
                        help="loop run folder of each corner, such as tt=build/loop, where signoff sim --out wrote it")
    parser.add_argument("--label", required=True, help="the run, command and commit, printed on the plot")
    parser.add_argument("--out", default=str(HERE / "loop_density.png"))
    args = parser.parse_args()

    runs, clocks = loop_runs()
    names = sorted(runs)
    inputs = np.array([effective_input(runs[name]) for name in names])
    measured = {}
    for item in args.runs:
        corner, separator, folder = item.partition("=")
        if not separator or not corner:
            sys.exit(f"expected CORNER=FOLDER, got {item}")
        log = corner_log(folder, corner)
        measured[corner] = np.array(need(read_figures(log), [f"density_{name}" for name in names], log))

    figure, (density_axes, error_axes) = plt.subplots(
        2, 1, figsize=(6.4, 5.6), sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    line = np.linspace(-FULL_SCALE, FULL_SCALE, 3)
    ideal_line = [lm.ideal_density(x, 0.0, FULL_SCALE) for x in line]
    density_axes.plot(line, ideal_line, color="black", linewidth=0.8, label="ideal")
    ideal = np.array([lm.ideal_density(x, 0.0, FULL_SCALE) for x in inputs])

    # runs that share an input are spread apart in the lower panel
    shared = {x: [name for name, other in zip(names, inputs) if other == x] for x in inputs}
    spread = np.array([0.05 * (shared[x].index(name) - (len(shared[x]) - 1) / 2)
                       for name, x in zip(names, inputs)])
    for offset, (corner, density) in zip((-0.012, 0.0, 0.012), measured.items()):
        marker = MARKERS.get(corner, "s")
        density_axes.plot(inputs, density, marker, linestyle="none", markersize=6, fillstyle="none",
                          label=corner)
        error_axes.plot(inputs + spread + offset, (density - ideal) * clocks, marker, linestyle="none",
                        markersize=6, fillstyle="none", label=corner)
    for x, group in shared.items():
        density_axes.annotate(", ".join(group).upper(), (x, lm.ideal_density(x, 0.0, FULL_SCALE)),
                              textcoords="offset points", xytext=(-22, 6), fontsize=8)
    for name, x in zip(names, inputs + spread):
        error_axes.annotate(name.upper(), (x, 2.3), ha="center", fontsize=7, color="0.4")

    density_axes.set_ylabel("ones-density")
    density_axes.set_xlim(-FULL_SCALE, FULL_SCALE)
    density_axes.set_ylim(0, 1)
    density_axes.legend(fontsize=8, loc="upper left")
    error_axes.axhline(0, color="black", linewidth=0.8)
    error_axes.set_ylabel(f"ones against ideal\n(of {clocks} clocks)")
    error_axes.set_xlabel("input, inp - inn + (wpp - wpn)/4 + 0.25 V with test_step (V)")
    error_axes.set_ylim(-3, 3)
    for axes in (density_axes, error_axes):
        axes.grid(True, linewidth=0.3)
    figure.suptitle("Ones-density of the whole macro on transistors, runs A to D", fontsize=10)
    figure.text(0.01, 0.005, args.label, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    pngsave.save(figure, args.out)


if __name__ == "__main__":
    main()
