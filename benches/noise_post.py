#!/usr/bin/env python3
"""Sums the noise bench's .noise result and the kT/C terms into the in-band input-referred noise."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from seiro import noise  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    frequency, density = noise.read_spectrum(folder / "noise_spectrum.raw")
    capacitance = noise.read_capacitances((folder / "run.log").read_text(errors="replace"))
    for name, value in noise.estimate(frequency, density, capacitance, temperature_k).items():
        print(f"{name} = {value:.3f}")
    print(f"noise_storage_gain = {capacitance['summing'] / capacitance['cs']:.4f}")
    print("# estimate from .noise of OTA1 alone plus kT/C; ngspice has no periodic noise analysis")


if __name__ == "__main__":
    try:
        main()
    except (noise.NoiseError, KeyError, OSError, ValueError) as error:
        sys.exit(f"noise: {error}")
