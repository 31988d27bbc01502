#!/usr/bin/env python3
"""Heat range of each DAC word with the bench pixel at its working point, as the datasheet's table."""
import argparse
import csv
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent.parent))
from runlog import need, read_figures  # noqa: E402
from seiro import model  # noqa: E402

CLOCK_HZ = 5e6
FULL_WORD = 15
CORNERS = ("tt", "ss_cold", "ff_hot")
SWEEP = HERE / "heat_sweep.csv"

# Heat per one-bit at the full word with R_B at 100 kohm, from the loop bench of the clean-clone CI
# run of commit 46217be (heat_fj). Pass --run to take them from another run's log, such as the model's.
RUN_HEAT_FJ = {"tt": 367.96, "ss_cold": 417.29, "ff_hot": 319.51}
RUN_RESISTANCE = 100e3

# bench pixel: 100 kohm at 300 K with a linear TCR of -2 %/K, held at the model's working point
PIXEL_RESISTANCE = model.R_AMBIENT
PIXEL_TCR = model.TCR
WORKING_RISE_K = model.WORKING_RISE


def pixel_resistance(rise_k, nominal=PIXEL_RESISTANCE, tcr=PIXEL_TCR):
    """R_B after the given rise above 300 K, by the bench pixel's own linear law."""
    resistance = round(nominal * (1 + tcr * rise_k), 3)
    if resistance <= 0:
        raise ValueError(f"the linear TCR gives no resistance {rise_k} K above 300 K")
    return resistance


def ohms(text):
    """A SPICE resistance such as 60k or 1e5 in ohm."""
    match = re.fullmatch(r"([0-9.eE+-]+)(k|meg)?", text.strip().lower())
    if not match:
        raise ValueError(f"not a resistance: {text}")
    return float(match.group(1)) * {None: 1.0, "k": 1e3, "meg": 1e6}[match.group(2)]


def read_sweep_runs(folder):
    """Heat per one-bit of every dac_tran run under a signoff sim output folder, by corner, word and R_B."""
    runs = sorted(Path(folder).glob("spec/dac_tran/*/run.sp"))
    if not runs:
        raise FileNotFoundError(f"no dac_tran run under {folder}")
    sweep = []
    for deck in runs:
        text = deck.read_text()
        run = deck.parent.name
        corners = [corner for corner in CORNERS if run == corner or run.startswith(corner + "_")]
        # signoff writes the swept values after the deck's own defaults, and the last one holds
        words = re.findall(r"^\.param word=(\S+)$", text, re.MULTILINE)
        resistances = re.findall(r"^\.param rpix=(\S+)$", text, re.MULTILINE)
        if len(corners) != 1 or not words or not resistances:
            raise ValueError(f"{deck} names no corner, word or rpix")
        log = deck.with_name("run.log")
        energy = need(read_figures(log), ["dac_energy_fj"], log)[0]
        sweep.append((corners[0], int(float(words[-1])), ohms(resistances[-1]), energy))
    return sweep


def write_sweep(sweep, label, path=SWEEP):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by doc/plots/heat_range.py --sweep from {label}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "word", "rpix_ohm", "dac_energy_fj"])
        for row in sorted(sweep):
            writer.writerow(row)


def read_sweep(path=SWEEP):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    sweep = {}
    for row in csv.DictReader(lines):
        sweep[row["corner"], int(row["word"]), float(row["rpix_ohm"])] = float(row["dac_energy_fj"])
    if not sweep:
        raise ValueError(f"{path} holds no runs")
    return sweep


def heat_per_one(sweep, corner, word, resistance, run_heat, run_resistance):
    """Heat per one-bit at a word and R_B: the swept DAC-into-pixel run, scaled to the full-word figure."""
    if run_heat <= 0:
        raise ValueError(f"heat per one-bit at {corner} must be positive")
    try:
        reference = sweep[corner, FULL_WORD, run_resistance]
        swept = sweep[corner, word, resistance]
    except KeyError as missing:
        raise KeyError(f"the DAC sweep lacks {missing}") from None
    return run_heat * swept / reference


def table(sweep, run_heat_fj, run_resistance, resistance):
    """Rows of word, heat per one-bit (fJ) and full-scale heat power (uW) at each corner."""
    rows = []
    for word in range(1, FULL_WORD + 1):
        energy = [heat_per_one(sweep, corner, word, resistance, run_heat_fj[corner], run_resistance)
                  for corner in CORNERS]
        rows.append((word, energy, [value * 1e-15 * CLOCK_HZ * 1e6 for value in energy]))
    return rows


def list_table(rows):
    header = (["Word"] + [f"Per one-bit, {corner} (fJ)" for corner in CORNERS]
              + [f"Full scale, {corner} (µW)" for corner in CORNERS])
    body = [[str(word)] + [f"{value:#.3g}".rstrip(".") for value in energy + power] for word, energy, power in rows]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", metavar="FOLDER", help="write heat_sweep.csv from a dac_tran sweep first")
    parser.add_argument("--label", help="the sweep's run, command and commit, kept in heat_sweep.csv")
    parser.add_argument("--run", action="append", default=[], metavar="CORNER=LOG",
                        help="log holding the heat per one-bit at the full word for a corner")
    parser.add_argument("--figure", default="heat_fj", help="name of that figure in the log")
    parser.add_argument("--run-resistance", type=float, default=RUN_RESISTANCE,
                        help="R_B in ohm in the run that printed the figure")
    parser.add_argument("--rise", type=float, default=WORKING_RISE_K,
                        help="pixel temperature above 300 K at the working point")
    args = parser.parse_args()

    if args.sweep:
        if not args.label:
            sys.exit("--sweep needs --label")
        write_sweep(read_sweep_runs(args.sweep), args.label)

    run_heat = dict(RUN_HEAT_FJ)
    for item in args.run:
        corner, separator, log = item.partition("=")
        if not separator or corner not in CORNERS:
            sys.exit(f"expected CORNER=LOG with a corner from {', '.join(CORNERS)}, got {item}")
        run_heat[corner] = need(read_figures(log), [args.figure], log)[0]

    print(list_table(table(read_sweep(), run_heat, args.run_resistance, pixel_resistance(args.rise))))


if __name__ == "__main__":
    main()
