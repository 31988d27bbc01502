"""Bit-true reference of the decimation filter rtl/decimator.sv: sinc3 by 64, then a symmetric FIR by 2."""

import math

import numpy as np

CLOCK = 5e6
BAND = 9765.625
SINC_FACTOR = 64
FIR_FACTOR = 2
SINC_ORDER = 3
WORD_BITS = 20
FULL_SCALE = 2 ** (WORD_BITS - 2)

# FIR taps, outermost first up to the centre; the taps sum to 2^COEFFICIENT_SUM_BITS
TAPS = 19
COEFFICIENT_BITS = 16
COEFFICIENT_SUM_BITS = 15
COEFFICIENTS = (45, 4, -297, -31, 1113, 169, -3274, -968, 10606, 18034)

# The comb reads the third integrator five clocks behind the strobe: one for the input
# register, three for the integrators and one because it reads the register, not its input.
SINC_DELAY = 5

# design grid of the FIR, points on each band
DESIGN_POINTS = 400


class DecimatorError(ValueError):
    pass


def sinc_bits(sinc_factor=SINC_FACTOR):
    return SINC_ORDER * int(math.log2(sinc_factor)) + 1


def product_clocks(coefficients=COEFFICIENTS):
    """Clocks that the FIR takes to sum one word: a clock for each set bit of each tap's magnitude."""
    return sum(max(bin(abs(value)).count("1"), 1) for value in coefficients)


def fill_words(taps=TAPS):
    """Sinc words taken before the first FIR output whose window lies wholly after reset.

    The first sinc word whose window begins at or after the first bit is word SINC_ORDER + 1.
    """
    return taps + SINC_ORDER


def check_factors(sinc_factor, fir_factor, coefficients=COEFFICIENTS):
    if sinc_factor < 4 or sinc_factor & (sinc_factor - 1):
        raise DecimatorError(f"sinc factor {sinc_factor} is not a power of two from 4")
    if fir_factor < 1:
        raise DecimatorError(f"FIR factor {fir_factor} is below 1")
    # the delay line must not move while the products are summed
    if sinc_factor < product_clocks(coefficients) + 2:
        raise DecimatorError(f"sinc factor {sinc_factor} leaves no time for {product_clocks(coefficients)} clocks of products")


def sinc_droop(frequency, sinc_factor=SINC_FACTOR, clock=CLOCK):
    """Amplitude response of the sinc3 stage at the given frequencies, 1 at DC."""
    x = np.pi * np.asarray(frequency, dtype=float) / clock
    with np.errstate(invalid="ignore", divide="ignore"):
        ratio = np.where(x == 0, 1.0, np.sin(sinc_factor * x) / (sinc_factor * np.sin(x)))
    return ratio ** SINC_ORDER


def design_coefficients(taps=TAPS, sum_bits=COEFFICIENT_SUM_BITS, sinc_factor=SINC_FACTOR, clock=CLOCK,
                        band=BAND, points=DESIGN_POINTS):
    """Least-squares FIR on the sinc words: 1/droop up to the band edge, zero from the first alias up.

    The taps are rounded to integers and the centre tap takes what the DC gain needs, so that
    a steady density gives its exact word.
    """
    rate = clock / sinc_factor
    half = (taps - 1) // 2
    passband = np.linspace(0, band, points)
    stopband = np.linspace(rate / FIR_FACTOR - band, rate / 2, points)
    frequency = np.concatenate([passband, stopband])
    target = np.concatenate([1 / sinc_droop(passband, sinc_factor, clock), np.zeros(points)])
    # amplitude of a symmetric filter: centre + 2 sum c_k cos(2 pi f k / rate)
    basis = np.cos(2 * np.pi * np.outer(frequency / rate, np.arange(half + 1))) * np.r_[1.0, 2.0 * np.ones(half)]
    solution, *_ = np.linalg.lstsq(basis, target, rcond=None)
    outward = [int(round(value * 2 ** sum_bits)) for value in solution]
    outward[0] = 2 ** sum_bits - 2 * sum(outward[1:])
    return tuple(reversed(outward))


def impulse_response(coefficients=COEFFICIENTS):
    """All taps of the FIR, from the outermost on one side to the other."""
    return np.array(list(coefficients) + list(coefficients[-2::-1]), dtype=np.int64)


def response(frequency, coefficients=COEFFICIENTS, sinc_factor=SINC_FACTOR, clock=CLOCK):
    """Amplitude response of the whole filter at the given frequencies, 1 at DC."""
    frequency = np.asarray(frequency, dtype=float)
    taps = impulse_response(coefficients) / 2 ** COEFFICIENT_SUM_BITS
    rate = clock / sinc_factor
    phase = np.exp(-2j * np.pi * np.outer(frequency / rate, np.arange(len(taps))))
    return np.abs(phase @ taps) * np.abs(sinc_droop(frequency, sinc_factor, clock))


def shift(sinc_factor=SINC_FACTOR):
    """Right shift from the FIR's sum to the word: both full scales are powers of two."""
    return COEFFICIENT_SUM_BITS + sinc_bits(sinc_factor) - WORD_BITS


def checked_bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1:
        raise DecimatorError(f"a bitstream is one-dimensional, not of shape {array.shape}")
    if array.dtype == bool:
        return array.astype(np.int64)
    if not np.issubdtype(array.dtype, np.number):
        raise DecimatorError(f"a bitstream of {array.dtype} is not numbers")
    if not np.all(np.isin(array, (0, 1))):
        raise DecimatorError("a bitstream holds only 0 and 1")
    return array.astype(np.int64)


def sinc_words(bits, sinc_factor=SINC_FACTOR):
    """Signed sinc3 words as the comb registers them, the k-th at clock edge k * sinc_factor - 1.

    Everything runs modulo 2^sinc_bits as in the RTL, so only the final word is exact. Bits
    before reset count as zeros, and mid-scale is taken off.
    """
    bits = checked_bits(bits)
    width = sinc_bits(sinc_factor)
    mask = (1 << width) - 1
    total = bits
    for _ in range(SINC_ORDER):
        total = np.cumsum(total) & mask
    edges = np.arange(1, len(bits) // sinc_factor + 1) * sinc_factor - SINC_DELAY
    sampled = np.where(edges >= 0, total[np.maximum(edges, 0)], 0)
    for _ in range(SINC_ORDER):
        sampled = np.diff(sampled, prepend=0) & mask
    signed = (sampled - 2 ** (width - 2)) & mask
    return np.where(signed >= 2 ** (width - 1), signed - 2 ** width, signed)


def first_valid_edge(sinc_factor=SINC_FACTOR, fir_factor=FIR_FACTOR, coefficients=COEFFICIENTS):
    """Rising clock edge after reset release, counted from 1, at which valid first rises."""
    first_word = -(-fill_words(2 * len(coefficients) - 1) // fir_factor) * fir_factor
    return first_word * sinc_factor + product_clocks(coefficients) + 1


def decimate(bits, sinc_factor=SINC_FACTOR, fir_factor=FIR_FACTOR, coefficients=COEFFICIENTS):
    """Words and the clock edges (counted from 1 after reset release) at which valid rises for each.

    A record whose edges raise no valid word is too short and raises DecimatorError.
    """
    taps = impulse_response(coefficients)
    check_factors(sinc_factor, fir_factor, coefficients)
    bits = checked_bits(bits)
    first = first_valid_edge(sinc_factor, fir_factor, coefficients)
    if len(bits) < first:
        raise DecimatorError(f"{len(bits)} bits give no word; the first needs {first}")
    sinc = sinc_words(bits, sinc_factor)
    total = np.convolve(sinc, taps)[:len(sinc)]
    numbers = np.arange(1, len(sinc) + 1)
    edges = numbers * sinc_factor + product_clocks(coefficients) + 1
    kept = (numbers % fir_factor == 0) & (numbers >= fill_words(len(taps))) & (edges <= len(bits))
    rounding = shift(sinc_factor)
    words = (total[kept] + (1 << (rounding - 1))) >> rounding
    if np.any(words < -2 ** (WORD_BITS - 1)) or np.any(words >= 2 ** (WORD_BITS - 1)):
        raise DecimatorError("a word overflows its width")
    return words, edges[kept]


def decimated_sndr_db(bits, words_kept, osr=2):
    """SNDR over the band of the last words_kept words of a bitstream, from the model's SNDR code."""
    from seiro import model

    words, _ = decimate(bits)
    if len(words) < words_kept:
        raise DecimatorError(f"{len(words)} words, fewer than the {words_kept} of the record")
    return model.sndr_db(words[-words_kept:] / FULL_SCALE, osr, shortest=words_kept)
