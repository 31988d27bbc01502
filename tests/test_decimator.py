import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from seiro import decimator as dec
from seiro import model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
R = dec.SINC_FACTOR
WORD_CLOCKS = dec.SINC_FACTOR * dec.FIR_FACTOR
OUTPUT_RATE = dec.CLOCK / WORD_CLOCKS


# the case generator's ideal loops serve the tests too
_spec = importlib.util.spec_from_file_location("decimator_bitstream", CASES / "decimator_bitstream.py")
generator = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generator)
first_order = generator.first_order


def second_order(x):
    return generator.second_order(np.asarray(x, dtype=float) / model.VREF)


def tone_amplitude(words, cycles):
    """Amplitude of a coherent tone of the given cycles in the record, relative to full scale."""
    n = np.arange(len(words))
    return 2 * abs(np.sum(words * np.exp(-2j * np.pi * cycles * n / len(words)))) / len(words) / dec.FULL_SCALE


def test_steady_ones_and_zeros_give_full_scale():
    for level, expected in ((1, dec.FULL_SCALE), (0, -dec.FULL_SCALE)):
        words, _ = dec.decimate(np.full(20000, level))
        assert len(words) > 100
        assert np.all(words == expected)


def test_fixed_densities_known_answer():
    # 5/8 divides the sinc factor, so every word is exact: 2^18 (2 * 5/8 - 1)
    words, _ = dec.decimate(np.tile([1, 1, 0, 1, 0, 1, 1, 0], 2500))
    assert np.all(words == 65536)
    # a third does not, and its pattern lies near a sinc null
    words, _ = dec.decimate(np.tile([1, 0, 0], 7000))
    assert np.all(np.abs(words - dec.FULL_SCALE * (2 / 3 - 1)) <= 1)


def test_sinc_impulse_response_is_three_boxcars():
    boxcar = np.ones(R, dtype=np.int64)
    expected = np.convolve(np.convolve(boxcar, boxcar), boxcar)
    assert len(expected) == 3 * R - 2 and expected.sum() == R ** 3
    found = np.full(3 * R - 2, -1, dtype=np.int64)
    for position in range(R):
        bits = np.zeros(6 * R, dtype=np.int64)
        bits[position] = 1
        # unsigned words, word j (from 1) ending SINC_DELAY bits before j R
        words = dec.sinc_words(bits) + 2 ** (dec.sinc_bits() - 2)
        for number, value in enumerate(words, start=1):
            lag = number * R - dec.SINC_DELAY - position
            if 0 <= lag < len(found):
                found[lag] = value
            else:
                assert value == 0
    assert np.array_equal(found, expected)


def test_first_valid_word_latency():
    # 22 sinc words fill the FIR, and its 49 clocks of products and one of rounding follow
    assert dec.product_clocks() == 49
    assert dec.first_valid_edge() == 22 * R + 50 == 1458
    bits = np.random.Generator(np.random.PCG64(3)).integers(0, 2, 1458)
    words, edges = dec.decimate(bits)
    assert list(edges) == [1458]
    with pytest.raises(dec.DecimatorError):
        dec.decimate(bits[:-1])
    _, edges = dec.decimate(np.zeros(1458 + 10 * WORD_CLOCKS, dtype=int))
    assert np.all(np.diff(edges) == WORD_CLOCKS) and len(edges) == 11


def test_gain_at_1_and_9_khz_within_0p2_db():
    # coherent tones in 1024 words, near 1 kHz and 9 kHz, at -6 dBFS through the ideal loop
    words_kept = 1024
    clocks = words_kept * WORD_CLOCKS
    gains = []
    for frequency in (1e3, 9e3):
        cycles = round(frequency * clocks / dec.CLOCK)
        n = np.arange(clocks + 4096)
        bits = second_order(0.5 * np.sin(2 * np.pi * cycles * n / clocks))
        words, _ = dec.decimate(bits)
        gains.append(20 * math.log10(tone_amplitude(words[-words_kept:], cycles) / 0.5))
        assert gains[-1] == pytest.approx(20 * math.log10(dec.response([cycles * dec.CLOCK / clocks])[0]), abs=0.01)
    assert abs(gains[1] - gains[0]) <= 0.2
    assert abs(gains[0]) < 0.05


def test_full_scale_30_khz_at_least_60_db_down():
    words_kept = 1024
    clocks = words_kept * WORD_CLOCKS
    cycles = round(30e3 * clocks / dec.CLOCK)
    n = np.arange(clocks + 4096)
    words, _ = dec.decimate(first_order(np.sin(2 * np.pi * cycles * n / clocks)))
    # it folds to the output rate less its frequency, inside the band
    folded = words_kept - cycles
    assert folded * OUTPUT_RATE / words_kept < dec.BAND
    assert 20 * math.log10(tone_amplitude(words[-words_kept:], folded)) <= -60


def test_response_flat_in_band_and_low_where_it_aliases():
    band = dec.response(np.linspace(0, dec.BAND, 2000))
    assert 20 * math.log10(band.max() / band.min()) < 0.01
    assert 20 * math.log10(dec.sinc_droop(dec.BAND)) == pytest.approx(-0.67, abs=0.01)
    # the FIR's own aliases around the output rate
    folding = dec.response(np.linspace(OUTPUT_RATE - dec.BAND, OUTPUT_RATE + dec.BAND, 2000))
    assert 20 * math.log10(folding.max()) < -70
    assert 20 * math.log10(dec.response([30e3])[0]) < -60


def test_garbled_or_short_bitstream_fails():
    good = np.zeros(3000, dtype=int)
    for garbled in ([0, 1, 2] * 1000, [0, -1] * 1500, np.full(3000, 0.5), np.full(3000, np.nan),
                    np.array(["1"] * 3000), good.reshape(2, -1)):
        with pytest.raises(dec.DecimatorError):
            dec.decimate(garbled)
    for short in ([], [1] * 100, good[:dec.first_valid_edge() - 1]):
        with pytest.raises(dec.DecimatorError):
            dec.decimate(short)
    assert len(dec.decimate(good.astype(bool))[0]) == len(dec.decimate(good)[0])
    for factor in (8, 32, 48):
        with pytest.raises(dec.DecimatorError):
            dec.decimate(good, sinc_factor=factor)


def test_coefficients_match_their_design_and_the_rtl():
    assert dec.design_coefficients() == dec.COEFFICIENTS
    assert dec.impulse_response().sum() == 2 ** dec.COEFFICIENT_SUM_BITS
    assert max(abs(value) for value in dec.COEFFICIENTS) < 2 ** (dec.COEFFICIENT_BITS - 1)
    text = (ROOT / "rtl" / "decimator.sv").read_text()
    rtl = {int(step): int(sign + value) for step, sign, value in re.findall(r"^\s*(\d+): return (-?)16'sd(\d+);", text, re.M)}
    assert rtl == dict(enumerate(dec.COEFFICIENTS))
    for name in ("TAPS", "COEFFICIENT_BITS", "COEFFICIENT_SUM_BITS", "WORD_BITS"):
        assert re.search(rf"localparam int {name} = (\d+);", text).group(1) == str(getattr(dec, name))
    assert re.search(r"localparam int PRODUCT_CLOCKS = (\d+);", text).group(1) == str(dec.product_clocks())


def test_words_never_overflow():
    # the largest sum of any bitstream stays inside the word
    largest = np.abs(dec.impulse_response()).sum() * 2 ** (dec.sinc_bits() - 2) / 2 ** dec.shift()
    assert largest < 2 ** (dec.WORD_BITS - 1) - 1


def test_words_against_a_direct_convolution():
    # the whole filter as one kernel on +/-1 bits, in floating point; rounding ties may differ
    boxcar = np.ones(R)
    sinc = np.convolve(np.convolve(boxcar, boxcar), boxcar)
    upsampled = np.zeros((len(dec.impulse_response()) - 1) * R + 1)
    upsampled[::R] = dec.impulse_response()
    kernel = np.convolve(sinc, upsampled) / (2 ** dec.COEFFICIENT_SUM_BITS * R ** 3)
    exact = 0
    total = 0
    for seed in range(4):
        generator = np.random.Generator(np.random.PCG64(seed))
        x = 0.9 * np.sin(2 * np.pi * generator.uniform(100, 20e3) * np.arange(30000) / dec.CLOCK)
        bits = first_order(x + generator.uniform(-0.1, 0.1, len(x)))
        words, edges = dec.decimate(bits)
        # word ending at bit jR - SINC_DELAY, from its valid edge
        ends = edges - dec.product_clocks() - 1 - dec.SINC_DELAY
        direct = np.array([np.dot(kernel, 2.0 * bits[end - len(kernel) + 1:end + 1][::-1] - 1) for end in ends])
        difference = np.abs(words - np.floor(direct * dec.FULL_SCALE + 0.5))
        assert difference.max() <= 1
        exact += np.count_nonzero(difference == 0)
        total += len(words)
    assert exact >= 0.99 * total


def test_rounding_noise_20_db_under_the_modulator():
    # The model's noise lies 85.9 dB under a -6 dBFS sine at tt; rounding the words must add
    # noise at least 20 dB further down.
    clocks = 1024 * WORD_CLOCKS
    n = np.arange(clocks + 4096)
    bits = second_order(0.5 * np.sin(2 * np.pi * 31 * n / clocks))
    words, _ = dec.decimate(bits)
    taps = dec.impulse_response()
    exact = np.convolve(dec.sinc_words(bits), taps)[:len(bits) // R] / 2 ** dec.shift()
    kept = np.arange(len(exact)) + 1
    kept = (kept % dec.FIR_FACTOR == 0) & (kept >= dec.fill_words()) & (kept * R + dec.product_clocks() + 1 <= len(bits))
    error = (words - exact[kept])[-1024:]
    in_band = model.spectrum(error)[:1024 // 4 + 1].sum()
    sine = (0.5 * dec.FULL_SCALE) ** 2 / 2
    assert 10 * math.log10(sine / in_band) > 85.9 + 20


def test_case_files_are_the_generator_output(tmp_path):
    generator.write(tmp_path)
    for name in (generator.BITS_NAME, generator.WORDS_NAME):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), f"{name} is stale; run its generator"
    assert (CASES / generator.WORDS_NAME).read_text().splitlines()[0].startswith(
        "// Generated by tests/cases/decimator_bitstream.py")


def test_decimated_sndr_of_the_model_record():
    loop = model.Loop({
        "ota1_gain_db": 71.7, "ota1_gbw_mhz": 103.8, "ota1_slew_v_us": 44.0, "ota1_swing_v": 0.996,
        "ota2_gain_db": 67.9, "ota2_gbw_mhz": 77.0, "ota2_slew_v_us": 31.1, "ota2_swing_v": 1.003,
        "int1_offset_mv": 0.01, "noise_ota_uv": 7.8, "noise_ktc_sampling_uv": 12.7, "noise_ktc_storage_uv": 8.7,
        "cs_ff": 516.5, "cst_ff": 1030.0, "ci_ff": 1016.9, "summing_ff": 700.0,
        "cmp_offset_mv": 0.0, "cmp_hysteresis_mv": -1.2,
    })
    bits = model.sine_bits(loop)
    words_kept = model.RECORD // WORD_CLOCKS
    assert words_kept == 512
    loss = model.model_sndr(loop) - dec.decimated_sndr_db(bits, words_kept)
    assert abs(loss) < 0.3
    with pytest.raises(dec.DecimatorError):
        dec.decimated_sndr_db(bits[:20000], words_kept)
