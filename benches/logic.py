#!/usr/bin/env python3
"""Logic bench: the BIST's self-checking Icarus bench at two sizes, and its reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "bist.sv"]

# name, bench file, parameter overrides, figure, end marker
SIMULATIONS = [
    ("full", "tb/bist_tb.sv", {}, "failures", "bist_tb finished"),
    ("short", "tb/bist_tb.sv", {"COUNT": 64, "SEGMENTS": 1, "MODULATOR_CASES": 0}, "failures", "bist_tb finished"),
    ("reset", "tb/bist_reset_tb.sv", {}, "reset_unknowns", "bist_reset_tb finished"),
]


def simulate(folder, name, bench, parameters, figure, marker):
    top = Path(bench).stem
    image = folder / f"{name}.vvp"
    overrides = [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image), *overrides, *map(str, RTL), str(ROOT / bench)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.exit(f"logic: {name} bench did not compile:\n{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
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
    for name, bench, parameters, figure, marker in SIMULATIONS:
        totals[figure] += simulate(folder, name, bench, parameters, figure, marker)
    for figure, value in totals.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
