"""Behavioural model of the SEIRO loop: two switched-capacitor integrators, a latched comparator and the pixel."""

import math

import numba
import numpy as np

PERIOD = 200e-9
OSR = 256
BAND = 1 / (2 * OSR * PERIOD)
VREF = 1.0
INT_GAIN = 0.5
WORKING_POINT_GAIN = 0.25

# phi2 lasts 90 ns, of which the first 2 ns go to edges and gating
SETTLE_TIME = 88e-9

# capacitances that no block run measures, in farads
CI2 = 1e-12
CS2 = 500e-15
SUMMING2_PARASITIC = 50e-15
GATE1 = 50e-15

# bench pixel
T_AMBIENT = 300.0
R_AMBIENT = 1e5
TCR = -0.02
G_THERMAL = 5e-8
TAU_THERMAL = 7e-3
C_THERMAL = G_THERMAL * TAU_THERMAL

# Thermal working point. The loop holds the pixel 30 K above ambient, where R_B is 40 kohm, so a
# 1 uW optical step still leaves heat to take away; word 11 puts the working-point density near
# 0.6 at tt, and the working-point input of 0.8 V holds it there with no optical power.
WORKING_RISE = 30.0
WORD = 11
WORKING_POINT_INPUT = 0.8
BRIDGE = VREF

# Conditioning gain between the pixel bridge and the modulator input. It is fixed, as it would
# be on the board, not trimmed per corner: 24 gives a loop gain near 25 at tt and keeps it above
# 20 where the heat per one-bit is lowest (ff_hot, about 13% below tt), so that 5% settling stays
# inside 1 ms everywhere. A larger gain buys little speed and moves the density further for the
# same temperature noise.
CONDITIONING_GAIN = 24.0

# -6 dBFS sine, coherent in the record, with its third harmonic in band
SINE_AMPLITUDE = 0.5 * VREF
SINE_BIN = 31
RECORD = 2 ** 16
LEAD_CLOCKS = 2048
SIGNAL_BINS = 4
DC_BINS = 4

NOISE_SEED = 20261221

# integrator parameter layout
GAIN, LEAK, GAIN_ERROR, TAU, SLEW, CLIP, OFFSET = range(7)


# block figures that the loop reads, and those that only its noise needs
OTA_FIGURES = [f"{ota}_{name}" for ota in ("ota1", "ota2") for name in ("gain_db", "gbw_mhz", "slew_v_us", "swing_v")]
LOOP_FIGURES = OTA_FIGURES + ["int1_offset_mv", "cs_ff", "cst_ff", "ci_ff", "summing_ff", "cmp_offset_mv",
                              "cmp_hysteresis_mv"]
NOISE_FIGURES = ["noise_ktc_sampling_uv", "noise_ktc_storage_uv", "noise_ota_uv"]


class ModelError(ValueError):
    pass


def working_resistance(working_rise=WORKING_RISE):
    resistance = R_AMBIENT * (1 + TCR * working_rise)
    if resistance <= 0:
        raise ModelError("the working point lies beyond the bolometer's range")
    return resistance


@numba.njit(cache=True)
def settle(step, tau, slew, time):
    """Output move reached in time by a single-pole loop of time constant tau that slews at slew."""
    size = abs(step)
    if size <= slew * tau:
        left = size * math.exp(-time / tau)
    else:
        slewing = (size - slew * tau) / slew
        if slewing >= time:
            left = size - slew * time
        else:
            left = slew * tau * math.exp(-(time - slewing) / tau)
    return math.copysign(size - left, step)


@numba.njit(cache=True)
def integrate(state, sample, p):
    """One phi2 charge transfer: v += g (1 - e) u - leak v, settled in the phase, clipped at the swing."""
    target = p[GAIN] * (1.0 - p[GAIN_ERROR]) * (sample + p[OFFSET]) - p[LEAK] * state
    state = state + settle(target, p[TAU], p[SLEW], SETTLE_TIME)
    return min(max(state, -p[CLIP]), p[CLIP])


@numba.njit(cache=True)
def decide(v2, previous, offset, hysteresis):
    threshold = offset - 0.5 * hysteresis * (2 * previous - 1)
    return 1 if v2 > threshold else 0


@numba.njit(cache=True)
def modulate(x, noise, v1, v2, previous, int1, int2, comparator):
    """Bits of the loop for input x (volts differential, one sample a clock) from states v1, v2 and the last bit."""
    bits = np.empty(len(x), dtype=np.int8)
    for n in range(len(x)):
        y = decide(v2, previous, comparator[0], comparator[1])
        feedback = (2 * y - 1) * VREF
        v1_next = integrate(v1, x[n] + noise[n] - feedback, int1)
        v2 = integrate(v2, v1 - feedback, int2)
        v1 = v1_next
        bits[n] = y
        previous = y
    return bits, v1, v2


@numba.njit(cache=True)
def thermal_loop(optical, noise, offset_input, slope, working_rise, start, energy, int1, int2, comparator):
    """Pixel rise above ambient, one value a clock, with the modulator closing the heat loop.

    The input is offset_input - slope (rise - working_rise); each one-bit puts energy into the pixel.
    """
    decay = math.exp(-PERIOD / TAU_THERMAL)
    gain = (1.0 - decay) / G_THERMAL
    rise = np.empty(len(optical))
    temperature = start
    v1 = 0.0
    v2 = 0.0
    previous = 0
    for n in range(len(optical)):
        x = offset_input - slope * (temperature - working_rise)
        y = decide(v2, previous, comparator[0], comparator[1])
        feedback = (2 * y - 1) * VREF
        v1_next = integrate(v1, x + noise[n] - feedback, int1)
        v2 = integrate(v2, v1 - feedback, int2)
        v1 = v1_next
        previous = y
        heat = y * energy / PERIOD
        temperature = temperature * decay + (optical[n] + heat) * gain
        rise[n] = temperature
    return rise


def ideal_integrator():
    return np.array([INT_GAIN, 0.0, 0.0, 1e-12, 1e30, 1e30, 0.0])


class Loop:
    """Model parameters from block figures, in volts differential and seconds."""

    def __init__(self, figures, noise=True):
        self.figures = dict(figures)
        self.noise = noise
        f = self.figures
        missing = [name for name in LOOP_FIGURES + (NOISE_FIGURES if noise else []) if name not in f]
        if missing:
            raise ModelError(f"the block figures lack {', '.join(missing)}")
        self.parameters = {}
        beta1 = (f["ci_ff"] / (f["ci_ff"] + f["summing_ff"])) * (f["cst_ff"] / (f["cst_ff"] + GATE1 * 1e15))
        beta2 = CI2 / (CI2 + CS2 + SUMMING2_PARASITIC)
        # int1's gain is its extracted capacitor ratio; int2 keeps its unit ratio, which no block run measures
        ratio = f["cs_ff"] / f["ci_ff"]
        if not 0.4 < ratio < 0.6:
            raise ModelError(f"int1's Cs/Ci of {ratio:g} is far from {INT_GAIN}")
        self.int1 = self._integrator("int1", ratio, f["ota1_gain_db"], f["ota1_gbw_mhz"], f["ota1_slew_v_us"],
                                     f["ota1_swing_v"], beta1, f["int1_offset_mv"] * 1e-3)
        # int2's offset is shaped by int1's gain and has no bench of its own here
        self.int2 = self._integrator("int2", INT_GAIN, f["ota2_gain_db"], f["ota2_gbw_mhz"], f["ota2_slew_v_us"],
                                     f["ota2_swing_v"], beta2, 0.0)
        self.comparator = np.array([f["cmp_offset_mv"] * 1e-3, f["cmp_hysteresis_mv"] * 1e-3])
        # in-band terms of white sampled noise are its per-sample deviation over sqrt(OSR)
        if noise:
            self.noise_sigma = math.sqrt(sum(f[name] ** 2 for name in NOISE_FIGURES)) * 1e-6 * math.sqrt(OSR)
        else:
            self.noise_sigma = 0.0
        self.parameters["noise_sample_uv"] = self.noise_sigma * 1e6
        self.parameters["cmp_offset_mv"] = f["cmp_offset_mv"]
        self.parameters["cmp_hysteresis_mv"] = f["cmp_hysteresis_mv"]

    def _integrator(self, name, ratio, gain_db, gbw_mhz, slew_v_us, swing_v, beta, offset):
        for label, value in (("gain_db", gain_db), ("gbw_mhz", gbw_mhz), ("slew_v_us", slew_v_us), ("swing_v", swing_v)):
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} {label} of {value} is not a positive number")
        if not 0 < beta < 1:
            raise ModelError(f"{name} feedback factor {beta} lies outside 0 to 1")
        gain = 10 ** (gain_db / 20)
        p = np.zeros(7)
        p[GAIN] = ratio
        p[LEAK] = ratio / gain
        p[GAIN_ERROR] = 1 / (gain * beta)
        p[TAU] = 1 / (2 * math.pi * gbw_mhz * 1e6 * beta)
        # slew and swing are per side, the states differential
        p[SLEW] = 2 * slew_v_us * 1e6
        p[CLIP] = 2 * swing_v
        p[OFFSET] = offset
        for label, index in (("gain", GAIN), ("leak", LEAK), ("gain_error", GAIN_ERROR), ("slew_v_us", SLEW),
                             ("clip_v", CLIP), ("offset_mv", OFFSET)):
            scale = {"slew_v_us": 1e-6, "offset_mv": 1e3}.get(label, 1.0)
            self.parameters[f"{name}_{label}"] = p[index] * scale
        self.parameters[f"{name}_beta"] = beta
        self.parameters[f"{name}_tau_ns"] = p[TAU] * 1e9
        return p

    def noise_samples(self, count, seed):
        if self.noise_sigma == 0.0:
            return np.zeros(count)
        return np.random.Generator(np.random.PCG64(seed)).standard_normal(count) * self.noise_sigma

    def run(self, x, v1=0.0, v2=0.0, previous=0, seed=NOISE_SEED):
        x = np.ascontiguousarray(x, dtype=float)
        return modulate(x, self.noise_samples(len(x), seed), float(v1), float(v2), int(previous),
                        self.int1, self.int2, self.comparator)


def sine_input(amplitude=SINE_AMPLITUDE, frequency_bin=SINE_BIN, record=RECORD, lead=LEAD_CLOCKS):
    n = np.arange(-lead, record)
    return amplitude * np.sin(2 * np.pi * frequency_bin * n / record)


def spectrum(values, shortest=2 ** 10):
    """One-sided power of each bin under a Blackman-Harris window, summing to the mean square."""
    values = np.asarray(values, dtype=float)
    if len(values) < shortest or not np.all(np.isfinite(values)):
        raise ModelError("record is too short or not finite")
    n = np.arange(len(values))
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    window = sum((-1) ** k * a[k] * np.cos(2 * np.pi * k * n / len(values)) for k in range(4))
    power = np.abs(np.fft.rfft(values * window)) ** 2 / (len(values) * np.sum(window ** 2))
    power[1:] *= 2
    return power


def band_powers(values, osr=OSR, signal_bins=SIGNAL_BINS, dc_bins=DC_BINS, shortest=2 ** 10):
    """Signal power and the rest of the band (N / (2 OSR) bins), with the signal at the largest bin."""
    power = spectrum(values, shortest)
    edge = len(values) // (2 * osr)
    band = power[dc_bins:edge + 1]
    peak = int(np.argmax(band)) + dc_bins
    if peak - signal_bins < dc_bins or peak + signal_bins > edge:
        raise ModelError("signal lies too close to DC or the band edge to separate")
    inside = np.zeros(len(power), dtype=bool)
    inside[peak - signal_bins:peak + signal_bins + 1] = True
    signal = float(np.sum(power[inside]))
    rest = power[dc_bins:edge + 1][~inside[dc_bins:edge + 1]]
    # The DC and signal bins hide the noise under them. It is filled in at the band's mean, which
    # is exact for white noise and errs high for shaped noise.
    return signal, float(np.mean(rest)) * edge


def sndr_db(values, osr=OSR, shortest=2 ** 10):
    signal, rest = band_powers(values, osr, shortest=shortest)
    if not rest > 0:
        raise ModelError("no noise in band")
    return 10 * math.log10(signal / rest)


def sine_bits(loop, seed=NOISE_SEED):
    """Bits of the -6 dBFS sine record, its lead included."""
    bits, _, _ = loop.run(sine_input(), seed=seed)
    return bits


def model_sndr(loop, seed=NOISE_SEED):
    return sndr_db((2.0 * sine_bits(loop, seed)[LEAD_CLOCKS:] - 1.0) * VREF)


class Pixel:
    """The bench bolometer at its working point, heated by the modulator's one-bits at word WORD."""

    def __init__(self, heat_fj_working, working_rise=WORKING_RISE, gain=CONDITIONING_GAIN,
                 working_point=WORKING_POINT_INPUT):
        if not (math.isfinite(heat_fj_working) and heat_fj_working > 0):
            raise ModelError(f"heat per one-bit of {heat_fj_working} fJ is not a positive number")
        self.resistance = working_resistance(working_rise)
        # The heat per one-bit comes from the DAC run at the working point's word and R_B. Heat goes
        # neither exactly as 1/R_B nor as word squared, so it is not scaled from another point.
        self.energy = heat_fj_working * 1e-15
        self.working_rise = working_rise
        self.gain = gain
        self.offset_input = WORKING_POINT_GAIN * working_point
        # bridge output (R_wp - R_B) / R_wp at BRIDGE volts, inverted by the conditioning
        self.slope = gain * BRIDGE * -TCR * R_AMBIENT / self.resistance
        self.full_scale_w = self.energy / PERIOD
        self.loop_gain = self.slope * 0.5 / VREF * self.full_scale_w / G_THERMAL

    def time_constant(self):
        return TAU_THERMAL / (1 + self.loop_gain)

    def settle_ms(self, loop, step_w=1e-6, before=0.4e-3, after=3e-3, tolerance=0.05, seed=NOISE_SEED + 1):
        rise = self.step_response(loop, step_w, before, after, seed)
        first = int(round(before / PERIOD))
        initial = np.mean(rise[first - 1000:first])
        final = np.mean(rise[-2500:])
        change = final - initial
        if not abs(change) > 0:
            raise ModelError("the optical step moved the pixel by nothing")
        outside = np.nonzero(np.abs(rise[first:] - final) > tolerance * abs(change))[0]
        # A pixel still outside the band late in the run has no settling time to give.
        if len(outside) and outside[-1] >= len(rise) - first - 2500:
            return math.inf
        last = outside[-1] + 1 if len(outside) else 0
        return last * PERIOD * 1e3

    def step_response(self, loop, step_w, before, after, seed):
        clocks = int(round((before + after) / PERIOD))
        optical = np.zeros(clocks)
        optical[int(round(before / PERIOD)):] = step_w
        # start at the balance of the ideal loop, so the run begins settled
        rise0 = (self.full_scale_w * 0.5 * (1 + self.offset_input / VREF + self.slope * self.working_rise / VREF)) / (
            G_THERMAL + self.full_scale_w * 0.5 * self.slope / VREF)
        return thermal_loop(optical, loop.noise_samples(clocks, seed), self.offset_input, self.slope,
                            self.working_rise, rise0, self.energy, loop.int1, loop.int2, loop.comparator)
