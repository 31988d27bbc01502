#!/usr/bin/env python3
"""Logic bench: the BIST's and the decimator's self-checking Icarus benches and their reset tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BIST = ["rtl/bist.sv"]
DECIMATOR = ["rtl/decimator.sv"]
CASES = ROOT / "tests" / "cases"
DECIMATOR_CASE = [f"+bits={CASES / 'decimator_bits.mem'}", f"+words={CASES / 'decimator_words.mem'}"]

# name, RTL, bench file, parameter overrides, plusargs, figure, end marker
SIMULATIONS = [
    ("full", BIST, "tb/bist_tb.sv", {}, [], "failures", "bist_tb finished"),
    ("short", BIST, "tb/bist_tb.sv", {"COUNT": 64, "SEGMENTS": 1, "MODULATOR_CASES": 0}, [], "failures",
     "bist_tb finished"),
    ("reset", BIST, "tb/bist_reset_tb.sv", {}, [], "reset_unknowns", "bist_reset_tb finished"),
    ("decimator", DECIMATOR, "tb/decimator_tb.sv", {}, DECIMATOR_CASE, "failures", "decimator_tb finished"),
    ("decimator_reset", DECIMATOR, "tb/decimator_reset_tb.sv", {}, [], "reset_unknowns",
     "decimator_reset_tb finished"),
]


def simulate(folder, name, rtl, bench, parameters, plusargs, figure, marker):
    top = Path(bench).stem
    image = folder / f"{name}.vvp"
    overrides = [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    sources = [str(ROOT / path) for path in rtl + [bench]]
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image), *overrides, *sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.exit(f"logic: {name} bench did not compile:\n{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    print(f"# {name} bench ({bench}):")
    for line in ran.stdout.splitlines():
        print(f"#   {line}")
    if ran.returncode != 0 or marker not in ran.stdout:
        sys.exit(f"logic: {name} bench ended early (exit {ran.returncode})")
    found = re.findall(rf"^{figure} = (\d+)$", ran.stdout, re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"logic: {name} bench printed {len(found)} lines of {figure}")
    return int(found[0])


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"logic: {tool} is not installed")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    totals = {"failures": 0, "reset_unknowns": 0}
    for name, rtl, bench, parameters, plusargs, figure, marker in SIMULATIONS:
        totals[figure] += simulate(folder, name, rtl, bench, parameters, plusargs, figure, marker)
    for figure, value in totals.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
