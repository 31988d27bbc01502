#!/usr/bin/env python3
"""Window figures of the carosc bench, from the carosc.raw that its deck wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from seiro import carrier, rawfile  # noqa: E402

BENCH_HIGH_HALF = 45e-9
FALL_TOLERANCE = 2e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_core = float(os.environ["SIGNOFF_VDD_CORE"])
    data = rawfile.read(folder / "carosc.raw")
    time = data["time"]
    pairs = carrier.windows(time, data["v(phi2)"], vdd / 2)

    def found(name):
        return carrier.carrier_windows(time, data[f"v({name})"], pairs, vdd / 2)

    internal = found("carrier_b")
    print(f"high_half_ns = {carrier.worst_high_half(internal, BENCH_HIGH_HALF) * 1e9:.3f}")
    print(f"high_half_first_ns = {internal[0].high_half * 1e9:.3f}")
    print(f"bench_high_half_ns = {found('carrier_a')[0].high_half * 1e9:.3f}")
    print(f"extra_transitions = {carrier.extra_transitions(internal)}")

    # The mode that the toggled copy must show in a window is the pin's level as the window opens.
    modes = ["pin" if v > vdd_core / 2 else "internal" for v in
             (float(np.interp(start, time, data["v(mode_pin)"])) for start, _ in pairs)]
    if set(modes) != {"pin", "internal"}:
        raise carrier.CarrierError("the mode pin does not take both levels at the window starts")
    references = {"internal": internal, "pin": found("short")}
    print(f"cut_doublets = {carrier.cut_windows(found('carrier_c'), references, modes, FALL_TOLERANCE)}")
    print(f"# {len(pairs)} windows, modes {' '.join(modes)}")


if __name__ == "__main__":
    try:
        main()
    except (carrier.CarrierError, rawfile.RawFileError, KeyError, OSError, ValueError) as error:
        sys.exit(f"carosc: {error}")
