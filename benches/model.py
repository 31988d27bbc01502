#!/usr/bin/env python3
"""Model bench: block runs at the corner, then the behavioural loop's SNDR and the pixel's settling."""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from seiro import blocks, decimator, model  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="block runs side by side, one ngspice thread each")
    args = parser.parse_args()

    env = os.environ
    if "SIGNOFF_DIR" not in env:
        sys.exit("model: SIGNOFF_DIR is not set; run this through signoff")
    folder = Path(env["SIGNOFF_DIR"])

    figures = blocks.simulate(env, folder / "blocks", args.jobs)
    # full precision, so that the model can be rebuilt from this log
    for name, value in figures.items():
        print(f"{name} = {value!r}")

    started = time.process_time()
    loop = model.Loop(figures)
    for name, value in loop.parameters.items():
        if name not in figures:
            print(f"{name} = {value:.6g}")
    print(f"settle_time_ns = {model.SETTLE_TIME * 1e9:.6g}")
    print(f"int1_gate_estimate_ff = {model.GATE1 * 1e15:.6g}")
    print(f"int2_ci_ff = {model.CI2 * 1e15:.6g}")
    print(f"int2_cs_ff = {model.CS2 * 1e15:.6g}")
    print(f"int2_summing_parasitic_ff = {model.SUMMING2_PARASITIC * 1e15:.6g}")
    print(f"noise_seed = {model.NOISE_SEED}")
    sndr = model.model_sndr(loop)

    # the same bits through the decimation filter, as many words as the record holds bits
    words_kept = model.RECORD // (decimator.SINC_FACTOR * decimator.FIR_FACTOR)
    decimated = decimator.decimated_sndr_db(model.sine_bits(loop), words_kept)

    pixel = model.Pixel(figures["heat_fj"])
    print(f"conditioning_gain = {pixel.gain:.6g}")
    print(f"pixel_tau_ms = {model.TAU_THERMAL * 1e3:.6g}")
    print(f"pixel_conductance_w_k = {model.G_THERMAL:.6g}")
    print(f"bridge_v = {model.BRIDGE:.6g}")
    print(f"heat_word = {model.WORD}")
    print(f"working_rise_k = {pixel.working_rise:.6g}")
    print(f"working_resistance_kohm = {pixel.resistance * 1e-3:.6g}")
    print(f"working_point_input_v = {model.WORKING_POINT_INPUT:.6g}")
    print(f"heat_per_bit_working_fj = {pixel.energy * 1e15:.6g}")
    print(f"heat_full_scale_uw = {pixel.full_scale_w * 1e6:.6g}")
    print(f"thermal_loop_gain = {pixel.loop_gain:.6g}")
    print(f"thermal_time_constant_ms = {pixel.time_constant() * 1e3:.6g}")
    settle = pixel.settle_ms(loop)

    print(f"sine_amplitude_v = {model.SINE_AMPLITUDE:.6g}")
    print(f"sine_frequency_hz = {model.SINE_BIN / (model.RECORD * model.PERIOD):.6g}")
    print(f"record_bits = {model.RECORD}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"decimated_words = {words_kept}")
    print(f"decimated_sndr_db = {decimated:.3f}")
    print(f"decimated_sndr_loss_db = {sndr - decimated:.3f}")
    print(f"settle_ms = {settle:.4f}")
    if settle == float("inf"):
        print("# the pixel had not settled inside the run, 3 ms after the step")
    print(f"model_cpu_s = {time.process_time() - started:.2f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {children.ru_utime + children.ru_stime + time.process_time():.1f}")
    print("# SNDR at -6 dBFS from a Blackman-Harris FFT over the 9.77 kHz band, noise from the noise bench's terms")
    print("# decimated SNDR over the same band from the last words of the same bits, through the bit-true filter")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, model.ModelError, decimator.DecimatorError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
