import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from seiro import blocks, model

ROOT = Path(__file__).resolve().parent.parent

# block figures near the extracted tt run
FIGURES = {
    "ota1_gain_db": 70.7, "ota1_gbw_mhz": 96.4, "ota1_slew_v_us": 37.8, "ota1_swing_v": 0.978,
    "ota2_gain_db": 67.9, "ota2_gbw_mhz": 77.0, "ota2_slew_v_us": 31.1, "ota2_swing_v": 1.003,
    "int1_offset_mv": 0.016, "noise_ota_uv": 12.9, "noise_ktc_sampling_uv": 12.6, "noise_ktc_storage_uv": 14.2,
    "cs_ff": 516.5, "cwp_ff": 133.7, "cst_ff": 526.5, "ci_ff": 1016.9, "summing_ff": 933.4,
    "cmp_offset_mv": 0.0, "cmp_hysteresis_mv": -1.2, "heat_fj": 371.0,
}


def loop_with(noise=True, **changes):
    return model.Loop(FIGURES | changes, noise=noise)


class IdealLoop(model.Loop):
    def __init__(self):
        self.int1 = model.ideal_integrator()
        self.int2 = model.ideal_integrator()
        self.comparator = np.zeros(2)
        self.noise_sigma = 0.0


def test_ideal_loop_noise_against_textbook():
    # In-band noise of a second-order loop with white quantization error of step 2 VREF:
    # (2 VREF)^2 / 12 * pi^4 / (5 OSR^5). The 1-bit loop sits about 1 dB above it at -20 dBFS,
    # so +/-2.5 dB holds it and still sees a factor of 2 in amplitude (6 dB).
    textbook = (2 * model.VREF) ** 2 / 12 * math.pi ** 4 / (5 * model.OSR ** 5)
    loop = IdealLoop()
    rests = []
    for frequency_bin in (31, 37, 53):
        bits, _, _ = loop.run(model.sine_input(amplitude=0.1, frequency_bin=frequency_bin))
        rests.append(model.band_powers(2.0 * bits[model.LEAD_CLOCKS:] - 1.0)[1])
    assert 10 * math.log10(np.mean(rests) / textbook) == pytest.approx(0, abs=2.5)


def test_pure_sine_through_the_sndr_code():
    n = np.arange(model.RECORD)
    sine = 0.5 * np.sin(2 * np.pi * model.SINE_BIN * n / model.RECORD)
    noise = np.random.Generator(np.random.PCG64(5)).standard_normal(model.RECORD) * 1e-3
    # white noise of 1 mV keeps 1/OSR of its power in band
    expected = 10 * math.log10(0.5 ** 2 / 2 / (1e-6 / model.OSR))
    assert model.sndr_db(sine + noise) == pytest.approx(expected, abs=0.3)
    assert model.sndr_db(sine / 2 + noise) == pytest.approx(expected - 6.02, abs=0.3)
    assert model.sndr_db(sine + 2 * noise) == pytest.approx(expected - 6.02, abs=0.3)
    assert model.sndr_db(sine) > 150


def test_sndr_needs_a_signal_in_band_and_finite_data():
    with pytest.raises(model.ModelError):
        model.sndr_db(np.full(model.RECORD, np.nan))
    n = np.arange(model.RECORD)
    with pytest.raises(model.ModelError):
        model.sndr_db(np.sin(2 * np.pi * 2 * n / model.RECORD))


@pytest.mark.parametrize("gain", [10.0, 30.0])
def test_thermal_time_constant(gain):
    pixel = model.Pixel(500.0, gain=gain)
    expected = model.TAU_THERMAL / (1 + pixel.loop_gain)
    assert pixel.time_constant() == pytest.approx(expected)
    rise = pixel.step_response(IdealLoop(), 1e-6, 0.4e-3, 4e-3, seed=1)
    first = int(round(0.4e-3 / model.PERIOD))
    start, final = np.mean(rise[first - 1000:first]), np.mean(rise[-2500:])
    # final rise of a first-order loop: the step over G (1 + L)
    assert final - start == pytest.approx(1e-6 / (model.G_THERMAL * (1 + pixel.loop_gain)), rel=0.03)
    reached = np.nonzero((rise[first:] - start) / (final - start) >= 1 - math.exp(-1))[0][0]
    assert reached * model.PERIOD == pytest.approx(expected, rel=0.05)
    assert pixel.settle_ms(IdealLoop()) == pytest.approx(expected * math.log(20) * 1e3, rel=0.05)


def test_loop_gain_follows_heat_and_conditioning():
    base = model.Pixel(500.0)
    assert model.Pixel(500.0 / 2).loop_gain == pytest.approx(base.loop_gain / 2)
    assert model.Pixel(500.0, gain=base.gain * 2).loop_gain == pytest.approx(base.loop_gain * 2)
    # the heat is measured at the working point and taken as it is
    assert base.energy == pytest.approx(500e-15)
    # the bridge reads R_B against its working value, so a hotter point reads steeper
    assert model.Pixel(500.0, working_rise=10.0).slope == pytest.approx(base.slope * 40.0 / 80.0)
    with pytest.raises(model.ModelError):
        model.Pixel(500.0, working_rise=60.0)


def test_model_sndr_near_its_noise_floor():
    # 22.9 uV in band against a 0.354 V rms sine is 83.8 dB
    assert model.model_sndr(loop_with()) == pytest.approx(83.8, abs=0.7)


def test_noise_doubled_costs_six_db():
    doubled = {name: 2 * FIGURES[name] for name in ("noise_ota_uv", "noise_ktc_sampling_uv", "noise_ktc_storage_uv")}
    assert model.model_sndr(loop_with()) - model.model_sndr(loop_with(**doubled)) == pytest.approx(6.0, abs=1.0)


def test_clipping_at_a_small_swing_drops_sndr():
    assert model.model_sndr(loop_with(ota1_swing_v=0.3)) < model.model_sndr(loop_with()) - 20
    assert model.model_sndr(loop_with(ota2_swing_v=0.2)) < model.model_sndr(loop_with()) - 5


def test_low_gain_and_slow_slew_drop_sndr():
    quiet = model.model_sndr(loop_with(noise=False))
    assert model.model_sndr(loop_with(noise=False, ota1_gain_db=20)) < quiet - 10
    assert model.model_sndr(loop_with(noise=False, ota1_slew_v_us=2)) < quiet - 10


def test_offset_moves_the_dc_density():
    # an input-referred offset of 10 mV moves the density by 10 mV / (2 VREF)
    clocks = 2 ** 15
    zero = np.zeros(clocks)
    for offset, shift in ((10.0, 0.005), (-10.0, -0.005)):
        bits, _, _ = loop_with(noise=False, int1_offset_mv=offset).run(zero)
        assert np.mean(bits) - 0.5 == pytest.approx(shift, abs=0.0005)


def test_states_carry_into_a_run():
    loop = loop_with(noise=False)
    bits, v1, v2 = loop.run(np.full(300, 0.25))
    rest, _, _ = loop.run(np.full(200, 0.25), v1, v2, bits[-1])
    whole, _, _ = loop.run(np.full(500, 0.25))
    assert np.array_equal(rest, whole[300:])


def test_comparator_hysteresis_and_offset_in_both_directions():
    loop = IdealLoop()
    loop.comparator = np.array([0.0, 0.1])
    # v2 starts just above zero: a latch that keeps its 0 needs 50 mV to flip
    bits, _, _ = model.modulate(np.zeros(1), np.zeros(1), 0.0, 0.03, 0, loop.int1, loop.int2, loop.comparator)
    assert bits[0] == 0
    bits, _, _ = model.modulate(np.zeros(1), np.zeros(1), 0.0, 0.03, 1, loop.int1, loop.int2, loop.comparator)
    assert bits[0] == 1
    loop.comparator = np.array([0.04, 0.0])
    bits, _, _ = model.modulate(np.zeros(1), np.zeros(1), 0.0, 0.03, 1, loop.int1, loop.int2, loop.comparator)
    assert bits[0] == 0


def test_missing_or_garbled_figure_fails():
    log = "ota1_gain_db = 70.7\nota1_gbw_mhz = 96.4\n"
    assert blocks.figures(log, ["ota1_gain_db"]) == {"ota1_gain_db": 70.7}
    with pytest.raises(blocks.BlockError):
        blocks.figures(log, ["ota1_slew_v_us"])
    for garbled in ("ota1_gain_db = nan\n", "ota1_gain_db = 7o.7\n", "ota1_gain_db = failed\n",
                    "ota1_gain_db = 70.7\nota1_gain_db = 70.7\n"):
        with pytest.raises(blocks.BlockError):
            blocks.figures(garbled, ["ota1_gain_db"])
    with pytest.raises(model.ModelError, match="ota2_swing_v"):
        model.Loop({name: value for name, value in FIGURES.items() if name != "ota2_swing_v"})
    quiet = {name: value for name, value in FIGURES.items() if not name.startswith("noise_")}
    with pytest.raises(model.ModelError, match="noise_ota_uv"):
        model.Loop(quiet)
    assert model.Loop(quiet, noise=False).noise_sigma == 0.0
    for name in ("cmp_hysteresis_mv", "summing_ff", "int1_offset_mv"):
        with pytest.raises(model.ModelError, match=name):
            model.Loop({key: value for key, value in quiet.items() if key != name}, noise=False)
    with pytest.raises(model.ModelError):
        loop_with(ota1_gbw_mhz=-5)
    with pytest.raises(model.ModelError):
        model.Pixel(float("nan"))


def ramp_run(threshold_up, threshold_down):
    """Vectors of the comparator deck for a latch with the given rising and falling thresholds."""
    clocks = 2 * blocks.RAMP_CLOCKS
    time = np.arange(0, clocks * blocks.PERIOD, 1e-9)
    half = blocks.RAMP_CLOCKS * blocks.PERIOD
    signal = np.where(time < half, -5e-3 + 1e-2 * time / half, 5e-3 - 1e-2 * (time - half) / half)
    y = np.zeros(len(time))
    state = 0
    for k in range(clocks):
        level = np.interp(k * blocks.PERIOD + blocks.DECISION, time, signal)
        state = int(level > (threshold_down if state else threshold_up))
        y[(time >= k * blocks.PERIOD + blocks.DECISION + 5e-9) & (time < (k + 1) * blocks.PERIOD + blocks.DECISION)] = 3.3 * state
    return {"time": time, "v(y)": y, "v(inps)": 1.65 + signal / 2, "v(inns)": 1.65 - signal / 2}


@pytest.mark.parametrize("up, down", [(1.0e-3, -0.6e-3), (-0.6e-3, 1.0e-3)])
def test_comparator_thresholds_known_answer(up, down):
    offset, hysteresis = blocks.comparator_thresholds(ramp_run(up, down))
    assert offset == pytest.approx((up + down) / 2, abs=0.06e-3)
    assert hysteresis == pytest.approx(up - down, abs=0.12e-3)


def test_comparator_run_without_a_flip_fails():
    vectors = ramp_run(1.0e-3, -0.6e-3)
    vectors["v(y)"] = np.zeros(len(vectors["time"]))
    with pytest.raises(blocks.BlockError):
        blocks.comparator_thresholds(vectors)
    del vectors["v(y)"]
    with pytest.raises(blocks.BlockError):
        blocks.comparator_thresholds(vectors)


def test_deck_takes_cells_from_the_netlist():
    deck = "* title\n.include ../ip/int1.spice\n.include ../ip/ota1.spice\nr1 a 0 1k\n.end\n"
    text = blocks.prepare("cds", deck, "/h.spice", "/n.spice", {"ota1"})
    assert ".include ../ip/ota1.spice" not in text and "ota1.spice" not in text
    assert f".include {ROOT / 'ip' / 'int1.spice'}" in text
    assert text.split("\n")[0].startswith("SEIRO") and ".include /n.spice" in text


def test_bench_without_signoff_fails():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
