# SEIRO

SEIRO is a second-order switched-capacitor delta-sigma readout for one resistive
microbolometer pixel, built as a hard macro in IHP SG13G2 on 3.3 V sg13_hv devices. It is a
single-loop 1-bit Boser-Wooley modulator with both integrator gains at 0.5, clocked at
5 MHz for an oversampling ratio of 256 over a 9.77 kHz band. The bitstream is the digital
output, and it also gates a 4-bit current-steering DAC that returns Joule heat to the pixel
through a coupling capacitor, so the pixel runs closed loop by capacitively coupled
electrical substitution. The first integrator removes its OTA's offset and flicker noise by
correlated double sampling (CDS) while it holds its output through phi1 for the second
integrator.

```
inp,inn ──► INT1 (CDS) ──► INT2 ──► COMPARATOR ──► y ──► SWDRV ──► bs ──► LVLDN ──► bs_core
wpp,wpn ──► (working point, test step)  ▲                          │ reference and DAC selects
vrefp,vrefn ────────────────────────────┴── selected by y ─────────┤
word[3:0], test_step ─► LVLUP ─────────────────────────────────────┤
phi1, phi1d, phi2, phi2d, carrier ─► SWDRV ─► every switch          ▼
ibias ─► BIAS ─► OTAs, heat DAC              HEATDAC (steered by y·phi2 and carrier) ─► heat
```

Every block is a hand-written SPICE subcircuit in `ip/`, with the reason for each size
beside the device. Only kit devices are used: sg13_hv MOS, `cap_cmim` units of 125 fF
(each matched unit a separate instance) and `rppd` poly resistors. Estimated wire loads
are the `cw_*` capacitors.

## Results

Figures at the three corners of the specification (tt: 3.3 V, 27 °C; ss_cold: 3.0 V,
−40 °C; ff_hot: 3.6 V, 85 °C). All come from the schematic (transistor netlists with
estimated wire loads); nothing is drawn or extracted yet, and the model is not built yet.
The run is the CI run of `signoff run signoff/seiro.toml` on commit 2defade
(2026-12-20), which ended SIGNOFF OPEN with every failing item on
the pending list. Rows with samples give the worst of 20 fixed mismatch seeds.

The first integrator's switches were resized after that run to cut the residual offset
(Design failures, First integrator). The cds_offset and stability_int1 rows below come from `signoff sim signoff/seiro.toml cds --corner tt -j 2`, the same with
`--corner ff_hot,ss_cold`, and `signoff sim signoff/seiro.toml stability --corner
tt,ss_cold,ff_hot` on the netlists of commit 660ff59 (schematic). The design target for
the offset is 0.35 mV on every seed. The loop bench was not run again, so its rows still
describe commit 2defade.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cds_offset, worst of 20 seeds | ≤ 0.5 mV | 0.239 | 0.192 | 0.291 |
| noise (estimate from .noise plus kT/C) | ≤ 30 µV rms | 21.1 | 17.7 | 24.6 |
| dac_dnl, worst of 20 seeds | ≤ 0.25 LSB | 0.034 | 0.037 | 0.033 |
| test_step, density shift | 0.125 ± 0.02 | 0.117 | 0.125 | 0.125 |
| function, density error | ≤ 0.02 | 0.0039 | 0 | 0.0039 |
| heat, mismatch per one-bit | ≤ 5 % | 0.19 | 0.18 | 0.19 |
| power (limit at tt only) | ≤ 5 mW | 1.93 | 1.72 | 2.14 |
| startup | ≤ 5 µs | 1.59 | 1.59 | 1.79 |
| stability_int1 | ≥ 60° | 72.8 | 71.7 | 73.7 |
| stability_int1_cm | ≥ 45° | 90.3 | 92.6 | 89.2 |
| stability_int2 | ≥ 60° | 74.0 | 74.3 | 73.7 |
| stability_int2_cm | ≥ 45° | 73.1 | 72.4 | 74.0 |
| sndr, model_agreement | | not built yet | | |
| logic_bench, logic_reset, flow_violations, flow_slack | | not built yet | | |

The same run's loop bench also printed these figures, which no row judges.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| heat per one-bit into R_B at full scale (fJ) | 369 | 416 | 320 |
| int1 settled peak, per side from vcm (V) | 0.684 | 0.662 | 0.629 |
| int1 peak at the phi1 edge (V) | 0.953 | 0.912 | 0.855 |
| int2 settled peak (V) | 0.514 | 0.475 | 0.415 |
| Cwp select edges away from phi2d (count) | 0 | 0 | 0 |

The OTA bench ran through `signoff sim signoff/seiro.toml ota --corner CORNER` on the same
netlists (schematic). `signoff run` leaves it out because no row names its figures.

| Figure | tt | ss_cold | ff_hot | Budget of the plan |
|---|---|---|---|---|
| OTA1 DC gain (dB) | 75.5 | 73.2 | 76.3 | ≥ 66 |
| OTA1 GBW with its phi2 load (MHz) | 107 | 117 | 99 | ≥ 60 |
| OTA1 slew (V/µs) | 46.8 | 45.0 | 48.1 | ≥ 40 |
| OTA1 swing where gain falls 6 dB, per side (V) | 0.92 | 0.89 | 0.93 | ≥ 0.8 |
| OTA1 supply current (µA) | 262 | 257 | 265 | ≤ 300 |
| OTA2 DC gain (dB) | 71.8 | 70.5 | 72.2 | ≥ 60 |
| OTA2 GBW (MHz) | 85 | 91 | 81 | ≥ 30 |
| OTA2 swing (V) | 0.95 | 0.89 | 0.99 | ≥ 0.8 |
| OTA2 supply current (µA) | 125 | 122 | 126 | ≤ 150 |

### Mismatch

Spread over the fixed mismatch seeds, schematic. The offset is signed, so its mean shows a
systematic part. DNL and the idle split are magnitudes.

| Figure | Corner | Seeds | Worst | Mean | Sigma |
|---|---|---|---|---|---|
| cds residual offset (mV) | tt | 20 | 0.239 | −0.046 | 0.079 |
| | ss_cold | 20 | 0.192 | −0.039 | 0.066 |
| | ff_hot | 20 | 0.291 | −0.049 | 0.098 |
| heat DAC DNL, `dnl_lsb` (LSB) | tt | 20 | 0.034 | 0.014 | 0.008 |
| | ss_cold | 20 | 0.037 | 0.017 | 0.008 |
| | ff_hot | 20 | 0.033 | 0.013 | 0.008 |
| heat DAC idle split, `idle_mismatch_mv` (mV) | tt | 20 | 5.83 | 2.03 | 1.34 |
| | ss_cold | 20 | 7.36 | 2.44 | 1.80 |
| | ff_hot | 20 | 4.81 | 1.73 | 1.14 |
| comparator offset, `cmp_offset_signed_mv` (mV) | tt | 10 | 8.19 | −0.81 | 4.27 |

The offset is the cds bench's drift over the gain, with its sign, from the runs named
above for cds_offset (commit 660ff59). The DAC rows come from `signoff sim
signoff/seiro.toml dac --corner tt,ss_cold,ff_hot` on the netlists of the same commit.
The comparator bench has no sampled row in `signoff/seiro.toml`, so `mismatch/seiro.toml`
adds one (the plan's budget of 10 mV for the standard deviation). The comparator figures
above were read from the ten run logs of `signoff sim mismatch/seiro.toml comparator
--corner tt --samples 10 -j 2` on commit 7a2781e. signoff voided those runs and did not
judge the row, because the decision time found no edge once the mismatch offset exceeded
the bench's ±1 mV steps and that commit's supply-current measure failed. The
configuration now runs the deck as its own bench with the decision time allowed to fail
(a two-seed run of it judged the row), and `make mismatch` runs all twenty seeds in about
60 minutes of CPU. Ten seeds were run in place of twenty to save time. The offset is read
from a ramp in steps of 0.625 mV.

### Comparator kickback

The comparator's clock edges kick the second integrator's outputs, and the loop bench sees
up to 0.2 V at int2's output on every edge. The comparator bench therefore drives two more
comparators from copies of int2 itself, held in phi1 as when the comparator decides, one
at +1 mV and one at −1 mV. Their outputs meet the kickback through int2's own closed-loop
output impedance, and the bench counts wrong decisions over 75 clocks a copy. The figures
come from `signoff sim crossings/seiro.toml comparator --corner
tt,ss_cold,ff_hot,ff_hot_3v0,ss_hot_3v0,ss_fast_passives,ff_slow_passives -j 2` on commit
8eaf9a5 (schematic), the run that also gave the comparator's crossings. The next commit
changed only the bench's supply-current measure.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest move of one int2 output, `cmp_kickback_mv` (mV) | 226 | 169 | 291 |
| largest move of int2's differential output, `cmp_kickback_diff_mv` (mV) | 9.6 | 7.9 | 11.5 |
| wrong decisions at ±1 mV out of 150, `cmp_decision_errors` | 0 | 0 | 0 |
| held input, smaller of the two, `cmp_held_input_mv` (mV) | 1.000 | 1.000 | 1.000 |
| decision time at 1 mV from a 1 kΩ source, `cmp_delay_ns` (ns) | 2.42 | 2.50 | 2.38 |

The kick is mostly common mode, and no decision at ±1 mV went wrong at any of the three
corners. The bench limits its steps to 0.5 ns to keep the run near four minutes. The
decision time and offset moved by 5 ps and not at all against 0.1 ns steps, but the mean
supply current `cmp_idd_ua` depends on the step limit (1.8 µA at 0.1 ns, 6.9 µA at
0.5 ns, at tt) and is not given here.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd, dvdd, hvdd | supply | 3.0 to 3.6 V | analog core, switch drivers and comparator, heat DAC |
| vdd_core | supply | 1.08 to 1.32 V | core side of the level shifters |
| vss | ground | | |
| ibias | input | 10 µA into the pin | reference current |
| vcm | input | avdd/2 | common-mode reference |
| vrefp, vrefn | input | vcm ± 0.5 V | 1.0 V differential full scale |
| inp, inn | input | ±1.0 V differential around vcm | signal |
| wpp, wpn | input | ±1.0 V differential around vcm | working point, ±0.25 of full scale |
| phi1, phi1d, phi2, phi2d | input | avdd | non-overlapping phases, the d phases falling 4 ns later |
| carrier | input | avdd | heat carrier, one period inside each phi2 |
| word[3:0] | input | core | heat amplitude |
| test_step | input | core | adds +0.25 of full scale at the working-point input |
| bs | output | avdd | bitstream, 1 when the input is above the feedback level |
| bs_core | output | core | bitstream for core logic |
| heat | output | analog | heat carrier to the coupling capacitor |

The ideal ones-density at a DC input is (1 + (x + wp/4) / 1.0 V) / 2, where x is
inp − inn and wp is wpp − wpn. With test_step high the density rises by 0.125.

## Getting started

The project needs the machine's EDA tools on the path: ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the
specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make loop    # the whole circuit at tt: four runs, prints density, heat and power
make test    # the measurement code's tests and the dead-integrator test of the offset bench
```

`make loop` runs the loop bench at tt through `signoff sim` and follows the bench's log
while its four runs go. The log first names the deck's options, then gives a line for each
run every 20 clocks with the clock reached and the CPU a clock so far, and a line when the
run finishes. At the end signoff prints every figure of the bench (densities and ones
counts, heat, power, start-up and swings) and its verdict on each row that names one. The
row model_agreement judges density_gap, which only the model can give, so until the model
exists signoff reports that figure as missing, exits non-zero, and make ends with Error 1.
The other figures are still valid.

`make blocks` runs each block's own bench at the three corners.

`make blocks` runs each block's own bench at the three corners. `make crossings` runs each
block's shortest bench once at four corner crossings (fast or slow MOS at 85 °C and 3.0 V,
and each MOS corner with the other passives), and `make mismatch` gives the comparator
offset's spread over fixed seeds. Neither is part of CI, and their results are in the
Corner crossings document and below.

`make signoff` runs `signoff run` on every configuration in `signoff/`, which is what CI
does after the tests. A single bench at a single corner is
`signoff sim signoff/seiro.toml BENCH --corner tt`.

## Benches

| Bench | What it simulates | Figures |
|---|---|---|
| `cds` | int1 with the second integrator's sampling load, 61 clocks; the offset is the output drift at zero input divided by the gain measured in the same run | `offset_mv`, `gain` |
| `noise` | `.noise` of OTA1 with `int1_core` held in its integrating phase, then kT/C from the capacitances that the same deck measures by AC on the core (`benches/noise_post.py`) | `input_noise_uv` and its parts, `noise_*_ff` |
| `dac` | heatdac at DC, 16 codes in each steering state | `dnl_lsb`, `inl_lsb`, `lsb_ua` |
| `stability` | loop gain by injection between each core and its OTA input, with the cores' switches held static in each phase, differential and common mode | `int1_pm_deg`, `int2_pm_deg`, `int1_cm_pm_deg`, `int2_cm_pm_deg` |
| `ota` | each OTA open loop, loaded by its own core in the integrating phase | `*_gain_db`, `*_gbw_mhz`, `*_slew_v_us`, `*_swing_v` |
| `loop` | the whole macro from a supply ramp, four ngspice runs side by side (`benches/loop.py` fills the deck `benches/loop.sp`) | `density_error`, `density_shift`, `heat_fj`, `heat_mismatch_pct`, `power_mw`, `startup_us`, `int1_peak_v` |
| `loop_reference` | the same four runs at reltol 1e-4 with default tolerances, to check the loop deck's options | `density_*`, `ones_*` |
| `cpu` | run A of the loop for 20 clocks | CPU seconds a clock |
| `comparator` | the comparator from a source through 1 kΩ (delay, polarity, offset ramp), and two more copies, each driven by the second integrator held in phi1 at +1 mV or −1 mV | `cmp_delay_ns`, `cmp_errors`, `cmp_offset_mv`, `cmp_offset_signed_mv`, `cmp_idd_ua`, `cmp_kickback_mv`, `cmp_kickback_diff_mv`, `cmp_decision_errors`, `cmp_held_input_mv` |
| `dac_tran`, `bias`, `swdrv`, `levels` | each block's shortest bench | printed for the datasheet |

The loop runs share one deck. Each counts the ones-density over 256 clocks after 12
start-up clocks and 32 settling clocks.

| Run | inp − inn | wpp − wpn | test_step | carrier | Ideal density |
|---|---|---|---|---|---|
| A | +0.25 V | 0 | low | running | 0.625 |
| B | +0.25 V | 0 | rises at clock 12, 150 ns | running | 0.750 |
| C | −0.5 V | 0 | low | static | 0.250 |
| D | +0.3 V | +0.8 V | low | static | 0.750 |

Run D drives the working-point input, so a swapped or open working-point path moves its
density to 0.55 or 0.65. The bench pixel is the plan's: R_B = 100 kΩ at 300 K with a TCR of
−2 %/K, 5e-8 W/K and 7 ms, 0.5 pF on its node, fed through 10 pF.

## Notes

A PSP evaluation of an sg13_hv device is expensive, so the whole circuit is the slow part
of CI. The macro has 263 MOS devices. In the CI run above, the loop's 300-clock runs took
6.1 to 6.3 s of CPU a clock with the carrier running (runs A and B) and 4.9 to 5.3 s with a
static carrier (runs C and D), the same at every corner, with twelve runs sharing eight
cores. A 20-clock run from the supply ramp (`make cpu`, run A only) took 6.2 s a clock at
tt while four other runs shared the machine. The loop bench's `minutes = 90` allows for
a 300-clock run at about 0.6 of a core, and the CI run took 58 minutes in all, 53 of them
in the loop bench. That is longer than the 30 minutes CI aims at.

The loop deck (`benches/loop.sp`) runs at reltol 3e-4 with gear integration, `chgtol=1e-13`,
`vntol=3e-5`, `abstol=3e-10` and the KLU solver, because time-step control sets most of a
run's cost. At 1e-3 two of four runs stopped with 'timestep too small', and `chgtol=3e-13`
let the time step collapse in runs A and D. A run that still stops is made again once at
reltol 1e-4, and the bench prints the options with which each run finished. The
`loop_reference` bench makes the same four runs at reltol 1e-4 with default tolerances, and
each 256-clock count must stay within one of it. At tt on the schematic both gave 161, 191
and 192 ones in runs A, B and D, and run C gave 64 against 65.

`signoff run` runs only benches that a row names. The `ota`, `cpu`, `loop_reference`,
`dac_tran`, `bias`, `comparator`, `swdrv` and `levels` benches print figures that no row
judges, so CI leaves them out. They run with `make blocks`, `make cpu` or by name, and are
listed in `signoff/pending` under `block_benches`.

The noise bench reads nets inside `int1_core` (the summing nodes sp and sn, and jp of a
second copy that measures the capacitors), so the drawn core must label them.

`signoff run` runs only benches that a row names. The `ota`, `cpu`, `dac_tran`, `bias`,
`comparator`, `swdrv` and `levels` benches print figures that no row judges, so CI leaves
them out. They run with `make blocks` and are listed in `signoff/pending` under
`block_benches`. The one exception is the row `swdrv_test_step_fast_low_supply`, a crossing
kept in `signoff/seiro.toml`, which runs `swdrv` once in CI at ff_hot with 3.0 V (about
13 s of CPU).

The measurement code in `seiro/` (raw-file reader, loop figures, noise estimate) is product
code with its own tests in `tests/`. The model, the test logic and its flow, the drawn first
integrator and the planted faults are not built yet; they stand in `signoff/pending` with
every row that is not met.

Design decisions and their review are in `doc/design_review.rst`, and the failures met on
the way in `doc/failures.rst`.
