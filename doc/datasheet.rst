SEIRO datasheet
===============

SEIRO reads one resistive microbolometer pixel and returns heat to it, so the pixel runs
closed loop by capacitively coupled electrical substitution. It is a hard macro in IHP
SG13G2 built on 3.3 V sg13_hv devices. The converter is a single-loop second-order 1-bit
switched-capacitor delta-sigma modulator (Boser-Wooley, both integrator gains 0.5), clocked
at 5 MHz for an oversampling ratio of 256 over a 9.77 kHz band. Its bitstream is the
digital output, and the same bitstream gates a 4-bit current-steering heat DAC whose
carrier reaches the pixel through a coupling capacitor. When the pixel absorbs more
infrared power, the loop answers with fewer ones and less heat, and the ones-density is
the reading.

::

   inp,inn ──► INT1 (CDS) ──► INT2 ──► COMPARATOR ──► y ──► SWDRV ──► bs ──► LVLDN ──► bs_core
   wpp,wpn ──► (working point, test step)  ▲                          │ reference and DAC selects
   vrefp,vrefn ────────────────────────────┴── selected by y ─────────┤
   word[3:0], test_step ─► LVLUP ─────────────────────────────────────┤
   phi1, phi1d, phi2, phi2d ─► SWDRV ─► every switch                   ▼
   carrier, carrier_ext ─► CAROSC ─► SWDRV       HEATDAC (steered by y·phi2 and carrier) ─► heat
   ibias ─► BIAS ─► OTAs, heat DAC, CAROSC

How it works
------------

The first integrator samples the input on 500 fF capacitors in phi1 and integrates in
phi2. It uses correlated double sampling (CDS). While it samples, storage capacitors at
the OTA inputs take the OTA's offset and flicker noise, and a hold capacitor keeps the OTA
in feedback, so the output stays valid through phi1 for the second integrator to sample.
In phi2 the stored offset is subtracted. The second integrator is a plain bottom-plate
integrator. The StrongARM comparator resets while phi1 is high and decides when phi1
falls, and its SR latch holds the decision y until the next one, so y is settled before
phi2d selects the references for both integrators. A ``bs`` of 1 means that the input was
above the feedback level.

At a DC input the ideal ones-density is (1 + (x + w/4) / 1.0 V) / 2, where x is inp − inn
and w is wpp − wpn. For example, x = +0.25 V with w = 0 gives 0.625, which is 160 ones in
256 clocks. The working-point input w sets the pixel's thermal operating point through a
125 fF branch (Cwp), one quarter of the signal path's weight. With ``test_step`` high, the
same branch returns to the crossed references in phi2, which adds +0.25 V of equivalent
input and raises the density by 0.125. The step is retimed in the switch drivers so that
it changes only while phi1 is high.

The heat DAC has 15 unit current cells, binary-weighted by ``word``, and steers them
between two poly loads of about 10 kΩ to hvdd. ``heat`` is one load's node and the other
is a matched dummy. Only while y · phi2 is high does a cell's current follow the carrier,
to the heat load in the carrier's high half and to the dummy in its low half. The carrier
completes one whole period inside each phi2, so every one-bit puts a zero-mean ±0.8 V
(full word) doublet on ``heat``. Because the doublet has a single transition, the heat per
one-bit hardly depends on where in the window the carrier falls. While the gate is off each
cell splits its current between the loads, so the pin rests at the mean of its active
levels and no step at the bit rate reaches the pixel. The heat in the pixel goes about as the word squared, and it
rises as the pixel warms and R_B falls (Heat range below).

The carrier comes from the on-chip one-shot ``carosc`` while ``carrier_ext`` is low, and
from the ``carrier`` pin while it is high (On-chip carrier, below).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - avdd, dvdd, hvdd
     - supply
     - 3.0 to 3.6 V
     - analog core, switch drivers and comparator, heat DAC
   * - vdd_core
     - supply
     - 1.08 to 1.32 V
     - core side of the level shifters
   * - vss
     - ground
     -
     -
   * - ibias
     - input
     - 10 µA into the pin
     - reference current
   * - vcm
     - input
     - avdd/2
     - common-mode reference
   * - vrefp, vrefn
     - input
     - vcm ± 0.5 V
     - 1.0 V differential full scale
   * - inp, inn
     - input
     - ±1.0 V differential around vcm
     - signal
   * - wpp, wpn
     - input
     - ±1.0 V differential around vcm
     - working point, ±0.25 of full scale
   * - phi1, phi1d, phi2, phi2d
     - input
     - avdd
     - non-overlapping phases, the d phases falling 4 ns later
   * - carrier
     - input
     - avdd
     - heat carrier in pin mode, one period inside each phi2
   * - carrier_ext
     - input
     - vdd_core
     - carrier mode, latched while phi2 is low: high selects the ``carrier`` pin, low the on-chip carrier
   * - word[3:0]
     - input
     - vdd_core
     - heat amplitude
   * - test_step
     - input
     - vdd_core
     - adds +0.25 of full scale at the working-point input
   * - bs
     - output
     - avdd
     - bitstream, 1 when the input is above the feedback level
   * - bs_core
     - output
     - vdd_core
     - bitstream for core logic
   * - heat
     - output
     - analog, ±0.8 V at the full word
     - heat carrier to the coupling capacitor

The subcircuit ``seiro`` in ``ip/seiro.spice`` takes its pins in the order avdd, dvdd,
hvdd, vdd_core, vss, ibias, vcm, vrefp, vrefn, inp, inn, wpp, wpn, phi1, phi1d, phi2,
phi2d, carrier, carrier_ext, word0 to word3, test_step, bs, bs_core and heat.

Operating conditions
--------------------

Every transistor-level figure below was simulated at these three corners, which also set
the supplies and the temperature, and the behavioural model takes its block figures from block
runs at the same three corners. The test logic is timed at the standard-cell library's own slow
and fast corners (Test logic below).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - avdd, dvdd, hvdd
     - vdd_core
     - Temperature
     - Passives (res, cap, hbt)
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 °C
     - typical
   * - ss_cold
     - ss
     - 3.0 V
     - 1.08 V
     - −40 °C
     - wcs
   * - ff_hot
     - ff
     - 3.6 V
     - 1.32 V
     - 85 °C
     - bcs

Each block's shortest bench was also run at four crossings of these (fast MOS at 85 °C and
3.0 V, slow MOS at 85 °C and 3.0 V, and slow MOS with fast passives and the reverse), and
the results are in the Corner crossings document.

The clock period is 200 ns. All phases are avdd-level and must not overlap.

.. list-table::
   :header-rows: 1

   * - Signal
     - High from
     - Low from
     - Used by
   * - phi1
     - 0 ns
     - 90 ns
     - top-plate switches, comparator reset (decision on the falling edge)
   * - phi1d
     - 0 ns
     - 94 ns
     - input-plate switches
   * - phi2
     - 100 ns
     - 190 ns
     - top-plate switches, heat DAC gate with y
   * - phi2d
     - 100 ns
     - 194 ns
     - input-plate switches, reference selects with y
   * - carrier (pin mode)
     - 100 ns
     - 145 ns
     - heat DAC steering, one whole period inside phi2
   * - core clock
     - 150 ns
     -
     - a core-domain clock rising here samples a settled ``bs_core``, as the loop bench does

The benches drive every clock with 1 ns edges through 50 Ω. The references come through
10 Ω with 1 nF on each of vcm, vrefp and vrefn, and the signal and working-point inputs
through 1 kΩ. ibias takes 10 µA from a current source. ``bs`` was loaded with
200 fF and ``bs_core`` with 20 fF. A run where no heat is wanted sets ``word`` to 0. Pin
mode with the ``carrier`` pin held low does not stop the heat, because every cell then
steers to the dummy in each one-bit window, so ``heat`` carries a one-sided pulse and heats
the pixel. The converter works as before in both cases.
``carrier_ext`` may change at any time. It takes effect in the first window that opens at
least a level shifter's delay (about 3 ns) after the change.

The bench pixel that every heat figure was simulated with is a behavioural resistor R_B of
100 kΩ at 300 K with a linear TCR of −2 %/K, a thermal conductance of 5e-8 W/K and a time
constant of 7 ms, on a node with 0.5 pF to ground, fed from ``heat`` through 10 pF. It is
outside the macro.

Results
-------

The rows below are the specification's, judged by ``signoff run signoff/seiro.toml`` in
the clean-clone CI run (``.ci/run``) of commit 149bbd8, in which every leaf of the macro is
drawn. Every configuration of that run ended in SIGNOFF PASS. Its spec check passed all 26
rows of ``seiro``, and the stretch rows are reported beside them without being judged. Rows
with mismatch give the worst of 20 fixed seeds.
The clean-clone CI run of commit 435e775, in which OTA1's substrate ties run the full
height of its nmos row, gave every figure of the table below again except these: SNDR at
−6 dBFS (and its stretch row) 86.2, 87.5 and 84.7 dB, settling 0.828, 0.735 and 0.943 ms,
SNDR lost by decimation −0.157, 0.073 and −0.051 dB, and heat per one-bit difference
0.039, 0.039 and 0.092 % at tt, ss_cold and ff_hot. At tt OTA1's gain did not move, its
GBW and slew moved in their fifth or sixth digit and the first integrator's residual
offset after CDS by 1.3 µV, and the model bench of commit e7a83a4 on the same machine gave
85.8 dB at tt again, so the move of the SNDR is that of one seeded record, not a better
OTA, and the stretch row is not taken as met at tt.
Source says which netlists the bench simulated. "Extracted" means that every leaf came from
its capacitance-only extraction, with the lines between leaves estimated at the wrappers, and "model" that
the figure comes from the behavioural model with block figures simulated on the extracted
netlists at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - CDS residual offset, worst of 20 seeds (mV)
     - ≤ 0.5
     - 0.277
     - 0.258
     - 0.297
     - extracted
   * - In-band input noise, estimate from .noise plus kT/C (µV rms)
     - ≤ 30
     - 17.3
     - 14.4
     - 20.1
     - extracted
   * - Heat DAC DNL, worst of 20 seeds (LSB)
     - ≤ 0.25
     - 0.023
     - 0.026
     - 0.020
     - extracted
   * - First integrator phase margin, differential and common mode (°)
     - ≥ 60, ≥ 45
     - 81.0, 84.7
     - 78.1, 86.2
     - 83.0, 84.8
     - extracted
   * - Second integrator phase margin, differential and common mode (°)
     - ≥ 60, ≥ 45
     - 78.8, 80.3
     - 78.8, 80.3
     - 78.8, 80.6
     - extracted
   * - Test step, ones-density shift
     - 0.125 ± 0.02
     - 0.121
     - 0.121
     - 0.125
     - extracted
   * - Ones-density error, worst of runs A, C and D
     - ≤ 0.02
     - 0
     - 0
     - 0.0039
     - extracted
   * - Heat per one-bit, difference between runs A and B (%)
     - ≤ 5
     - 0.040
     - 0.038
     - 0.094
     - extracted
   * - Power, all supplies less the heat into the pixel (mW)
     - ≤ 5 at tt
     - 2.55
     - 2.26
     - 2.84
     - extracted
   * - Start-up from the supply ramp (µs)
     - ≤ 5
     - 1.78
     - 1.78
     - 1.69
     - extracted
   * - SNDR at −6 dBFS (dB)
     - ≥ 80
     - 85.8
     - 87.2
     - 84.4
     - model
   * - SNDR at −6 dBFS, stretch (dB)
     - ≥ 86
     - 85.8
     - 87.2
     - 84.4
     - model, met at ss_cold only
   * - Closed-loop 5% settling for a 1 µW step, stretch (ms)
     - ≤ 1
     - 0.827
     - 0.738
     - 0.943
     - model
   * - Model against transistor density, worst of runs A, C and D
     - ≤ 0.01
     - 0.0039
     - 0
     - 0.0039
     - extracted and model
   * - Run E, BIST counts that differ from ``bs``
     - 0
     - 0
     - 0
     - 0
     - extracted, BIST in Icarus
   * - Test logic bench failures and reset unknowns
     - 0, 0
     - 0, 0
     -
     -
     - Icarus
   * - Test logic and decimator flow violations, worst slack (ns)
     - 0, ≥ 0
     - 0, 0.098
     -
     -
     - OpenROAD
   * - On-chip carrier high half (ns)
     - 35 to 55
     - 49.5
     - 48.1
     - 49.9
     - extracted
   * - On-chip carrier heat per one-bit against the pin's carrier
     - 0.95 to 1.05
     - 1.0058
     - 1.0062
     - 1.0058
     - extracted
   * - On-chip carrier windows with a second fall, windows cut by a mode change
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - extracted
   * - SNDR lost by decimation at −6 dBFS (dB)
     - −0.5 to 1
     - −0.005
     - −0.030
     - −0.027
     - model

The switch drivers' retimed test step also passed its own row at fast MOS, 85 °C and
3.0 V with no wrong edge. The model's SNDR at −6 dBFS, its closed-loop settling and its
agreement with the transistor densities are given under Behavioural model, and the test
logic's figures under Test logic, each with its own run.

The loop bench counts ones over 256 clocks after 12 start-up clocks and 32 settling clocks,
from a supply ramp of 1 µs, in four runs of 300 clocks. Runs A and B take their carrier
from ``carosc``, and runs C and D hold it static.

.. list-table::
   :header-rows: 1

   * - Run
     - inp − inn
     - wpp − wpn
     - test_step
     - Ideal ones
     - tt
     - ss_cold
     - ff_hot
   * - A
     - +0.25 V
     - 0
     - low
     - 160
     - 160
     - 160
     - 160
   * - B
     - +0.25 V
     - 0
     - high from clock 12
     - 192
     - 192
     - 192
     - 192
   * - C
     - −0.5 V
     - 0
     - low
     - 64
     - 64
     - 64
     - 64
   * - D
     - +0.3 V
     - +0.8 V
     - low
     - 192
     - 193
     - 192
     - 192

Every run gave the ideal count at every corner except run D at tt, one count over, and
every run finished at the deck's own options (``loop_retries`` 0). In the same runs the heat
per one-bit at the full word, with the on-chip carrier, was 367, 412 and 319 fJ at tt,
ss_cold and ff_hot with R_B near 100 kΩ, and the first integrator's settled peak was 0.688,
0.682 and 0.691 V per side from vcm.

.. image:: plots/loop_density.png
   :alt: Ones-density of runs A to D at three corners beside the ideal line

The plot is made by ``doc/plots/loop_density.py`` from the loop logs of the clean-clone CI
run of commit 8f47eb6 (extracted). Runs B and D share one effective input (+0.5 V), B
through the test step and D through the working point.

Noise before and after the redesign
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit c661ecd redesigned the first integrator for noise margin. Cst went from 500 fF to
1 pF a side (eight 125 fF units) with its top plate on the summing node, and the redrawn
array brought the wiring that the noise bench counts at the summing node
(``noise_summing_parasitic_ff``) from about 285 fF to 142 fF. OTA1's tail went from 120 to
240 µA, its sinks from 60 to 90 µA and its folding sources from 120 to 210 µA, and two
antiparallel 250 fF units across its outputs narrow its noise bandwidth. In the ``ota`` deck
that the CI run's model bench runs (extracted), OTA1 draws 438, 427 and 445 µA at tt,
ss_cold and ff_hot (``ota1_current_ua``), where it drew 261, 256 and 264 µA in the
clean-clone CI run of commit a8bedd7, and it slews at 41.4 V/µs or more at every corner.

The table gives the terms of the input noise estimate and the model's SNDR at −6 dBFS.
"Before" is the run of commit 120cbe3 with the three leaves extracted. "After" is the
clean-clone CI run of commit c661ecd, with the noise terms from its ``noise`` bench
(extracted) and the SNDR from its ``model`` bench (model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
     - ff_hot, before
     - ff_hot, after
   * - OTA1, ``noise_ota_uv`` (µV rms)
     - 12.9
     - 7.8
     - 10.4
     - 6.5
     - 15.3
     - 9.3
   * - kT/C of Cs and Cwp, ``noise_ktc_sampling_uv`` (µV rms)
     - 12.6
     - 12.7
     - 10.6
     - 10.7
     - 14.4
     - 14.7
   * - Storage, ``noise_ktc_storage_uv`` (µV rms)
     - 14.2
     - 8.7
     - 11.6
     - 7.2
     - 16.8
     - 10.2
   * - Total, ``input_noise_uv`` (µV rms)
     - 22.9
     - 17.3
     - 18.9
     - 14.4
     - 27.0
     - 20.1
   * - Model SNDR at −6 dBFS, ``sndr_db`` (dB)
     - 83.5
     - 85.9
     - 85.0
     - 87.2
     - 82.1
     - 84.5

The OTA and storage terms fell by about 40%, and the sampling term of Cs and Cwp, which
did not change, is now the largest. The total fell by 2.3 to 2.5 dB and the SNDR rose by
2.2 to 2.4 dB, so the model's SNDR still follows the noise.

The power at tt rose from 1.93 mW in the clean-clone CI run of commit a8bedd7 to 2.51 mW
(``power_mw`` of the loop bench, extracted), which is about OTA1's extra 177 µA at 3.3 V.
The Schreier figure of merit, SNDR + 10·log10(9765.6 Hz / P), taken with the model's
``sndr_db`` and the loop bench's ``power_mw`` of the same CI run, is 151.8 dB at tt, where
it was 150.5 dB before. It is 153.6 dB at ss_cold and 150.0 dB at ff_hot, the worst
corner, so the lower noise is worth more than the current that it costs.

Interface blocks
~~~~~~~~~~~~~~~~

These come from each block's own bench on the schematic, run as ``signoff sim
signoff/seiro.toml BENCH --corner tt,ss_cold,ff_hot -j 1`` on commit 58fe2e1. No row judges
them, so CI does not run them. The ``swdrv`` bench runs at 3.0 V at every corner, because
its row in ``signoff/seiro.toml`` names that supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Level shifter delay, vdd_core up to avdd, ``lvlup_delay_ns`` (ns)
     - 1.95
     - 3.01
     - 1.57
   * - Level shifter delay, avdd down to vdd_core, ``lvldn_delay_ns`` (ns)
     - 1.12
     - 1.71
     - 0.90
   * - Phase non-overlap at the switches, ``swdrv_nonoverlap_ns`` (ns, 3.0 V)
     - 5.39
     - 5.33
     - 5.43
   * - Reference select after phi2d, ``swdrv_ref_delay_ns`` (ns, 3.0 V)
     - 0.53
     - 0.54
     - 0.53
   * - Bias outputs, each of three, ``bias_ib1_ua`` (µA)
     - 10.04
     - 10.02
     - 10.06
   * - Bias block supply current, ``bias_total_ua`` (µA)
     - 40.1
     - 40.1
     - 40.2
   * - Heat per one-bit of the DAC alone into the bench pixel, ``dac_energy_fj`` (fJ)
     - 363
     - 411
     - 314

The last row is the first one-bit from rest, on the heat DAC alone with its gates driven
as the switch drivers form them. It lies 1.3 to 1.6% below the loop's figure.

On-chip carrier
---------------

``carosc`` makes one carrier period in each phi2 window. While phi2 is low it holds a 125 fF
``cap_cmim`` unit at vss, so its carrier is high as the window opens. When phi2 rises, the
unit is released and charged by 5 µA from the bias block's fourth output. When the ramp
reaches the threshold of a long-channel inverter, near 0.45 dvdd, the carrier falls, and it
stays low until phi2 falls and the unit is emptied again. Every window therefore gets one
falling edge and nothing else, and no oscillator runs between windows. Because the
threshold follows dvdd, the supply partly offsets the capacitor's spread at the
specification's corners, where the slow capacitor comes with the low supply.

The mode select is a latch on ``carrier_ext`` (after its level shifter) that is transparent
while phi2 is low and holds through phi2. A change of ``carrier_ext`` therefore takes effect
at the next window and never cuts a doublet in two. In pin mode the ramp is held at vss and
the ``carrier`` pin passes through the same select to the switch drivers.

The heat per one-bit depends on how long the doublet is active, and hardly on where in the
window the carrier falls. The two modes still differ by about 0.9 %, because the on-chip
carrier is already high when phi2 rises, while the pin's carrier rises with phi2 and then
passes the select.

The ``carosc`` bench steers the heat DAC at the full word into the bench pixel, once from
the ``carrier`` pin carrying the bench carrier (rising with phi2, 45 ns high) and once from
carosc's own carrier, and takes the heat of the first one-bit from rest in each mode. A
third copy has its ``carrier_ext`` moved 35 ns into two of six windows. The high half runs
from the rise of phi2 to the carrier's fall at half of dvdd, in the window of six that lies
furthest from 45 ns. Extra transitions count the windows where the on-chip carrier crosses
more than once, and cut doublets the windows of the third copy that are not the whole
carrier of the mode held as they open. The carosc cell is not drawn, so every figure here
is from the schematic. The table comes from ``signoff sim signoff/seiro.toml carosc
--corner tt``, and the same at ss_cold and ff_hot, on commit 32b78a6. The first runs, on
commit 0339b9c, gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - High half, ``high_half_ns`` (ns)
     - 35 to 55
     - 47.27
     - 45.72
     - 47.81
   * - High half of the bench carrier through the select, ``bench_high_half_ns`` (ns)
     -
     - 45.13
     - 45.16
     - 45.11
   * - Heat per one-bit, pin mode, ``energy_bench_fj`` (fJ)
     -
     - 362.45
     - 406.92
     - 315.77
   * - Heat per one-bit, on-chip mode, ``energy_internal_fj`` (fJ)
     -
     - 365.62
     - 410.52
     - 318.56
   * - On-chip over pin mode, ``energy_ratio``
     - 0.95 to 1.05
     - 1.0088
     - 1.0089
     - 1.0088
   * - Windows with extra transitions, ``extra_transitions``
     - 0
     - 0
     - 0
     - 0
   * - Cut doublets, ``cut_doublets``
     - 0
     - 0
     - 0
     - 0

The same bench was run at the four crossings as ``signoff sim crossings/seiro.toml carosc
--corner ff_hot_3v0,ss_hot_3v0,ss_fast_passives,ff_slow_passives --samples 0 -j 2`` on
commit 0339b9c (schematic). Since then carosc's netlist has changed only in a comment. The
crossings with fast capacitors at 3.0 V give the shortest high halves, because there the
supply no longer makes up for the capacitor.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_hot_3v0``
     - ``ss_hot_3v0``
     - ``ss_fast_passives``
     - ``ff_slow_passives``
   * - High half (ns)
     - 40.50
     - 47.91
     - 38.97
     - 47.51
   * - Heat per one-bit, pin mode (fJ)
     - 309
     - 418
     - 301
     - 415
   * - Heat per one-bit, on-chip mode (fJ)
     - 312
     - 422
     - 303
     - 419
   * - On-chip over pin mode
     - 1.0095
     - 1.0088
     - 1.0082
     - 1.0081
   * - Extra transitions, cut doublets
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

Runs A and B of the loop bench hold ``carrier_ext`` low and take their heat from carosc.
Runs C, D and E hold it high with the ``carrier`` pin at 0, so they carry no carrier. The
loop figures under Results come from the clean-clone CI run of commit 149bbd8, whose runs A
and B ran with the drawn carosc at every corner, and the heat and power rows judge it there.

The behavioural model takes its heat per one-bit from ``benches/dac_tran.sp``, which now
drives the heat DAC from carosc in on-chip mode. At tt the model bench gave 407.86 fJ
(``signoff sim signoff/seiro.toml model --corner tt -j 1`` on commit 32b78a6, schematic
with ``int1_core``, ``ota1`` and ``cmfb`` extracted), where the CI run of commit c661ecd,
with an ideal 45 ns pulse, gave the 404.9 fJ under Behavioural model. The model's
``sndr_db`` stayed at 85.93 dB, and ``settle_ms`` went from 0.832 to 0.826 ms.

Behavioural model
-----------------

The behavioural model (``seiro/model.py``) runs the modulator one clock at a time, with its
states in volts differential, and closes the heat loop through the bench pixel. Each
integrator adds its capacitor ratio times its input less the selected reference. Its OTA's
finite DC gain gives a gain error and a leak, the charge transfer settles for the 88 ns left
of phi2 under the closed-loop time constant and the slew rate, and the state clips at the
OTA's measured swing (twice the swing per side, as the states are differential). The first
integrator also carries its residual offset after CDS and its sampled noise, which is white,
drawn from a seeded generator and sized so that its in-band share equals the kT/C and OTA
terms of the noise estimate. The comparator has an offset and a hysteresis. The second
integrator keeps its design ratio of 0.5 and fixed capacitances (1 pF integrating, 500 fF
sampling and 50 fF at the summing node, where its extraction gives 52 to 54 fF), and the
first OTA's input gate is taken as 50 fF.

The pixel loop holds the bench pixel 30 K above ambient, where R_B is 40 kΩ, with word 11 and
0.8 V on the working-point input. A bridge at 1.0 V reads R_B against its working-point value,
and a fixed conditioning gain of 24 takes it to the modulator input, so a kelvin of pixel
temperature is 24 × 1.0 V × 2 %/K × 100 kΩ / 40 kΩ = 1.2 V of input. Every one-bit puts the
heat per one-bit at the working point into the pixel. The thermal loop gain is that slope
times half the full-scale heat power per volt of reference, over the thermal conductance. At
tt it is 24.3, which shortens the pixel's 7 ms to 0.277 ms.

The ``model`` command bench simulates every block figure at its own corner, in five block
runs, and prints them with the model's parameters, ``sndr_db`` and ``settle_ms``. Its block
runs hold the netlists that signoff builds, so every leaf comes from its extraction.

.. list-table::
   :header-rows: 1

   * - Block figure
     - Block run
     - tt
     - ss_cold
     - ff_hot
   * - OTA1 DC gain (dB)
     - ``benches/ota.sp``
     - 71.7
     - 70.4
     - 71.9
   * - OTA1 gain-bandwidth (MHz)
     - ``benches/ota.sp``
     - 103.8
     - 109.7
     - 100.4
   * - OTA1 slew rate per side (V/µs)
     - ``benches/ota.sp``
     - 44.0
     - 41.4
     - 46.9
   * - OTA1 output swing per side (V)
     - ``benches/ota.sp``
     - 0.996
     - 0.948
     - 1.027
   * - OTA2 DC gain (dB)
     - ``benches/ota.sp``
     - 67.9
     - 66.2
     - 68.5
   * - OTA2 gain-bandwidth (MHz)
     - ``benches/ota.sp``
     - 77.0
     - 80.7
     - 75.7
   * - OTA2 slew rate per side (V/µs)
     - ``benches/ota.sp``
     - 31.1
     - 29.7
     - 34.6
   * - OTA2 output swing per side (V)
     - ``benches/ota.sp``
     - 1.003
     - 0.944
     - 1.049
   * - First integrator residual offset after CDS (mV)
     - ``benches/cds.sp``
     - −0.019
     - −0.014
     - −0.027
   * - Input noise, kT/C and OTA terms (µV rms)
     - ``benches/noise.sp``
     - 17.31
     - 14.43
     - 20.15
   * - First integrator Cs, Ci and Cst (fF)
     - ``benches/noise.sp``
     - 505, 999, 1022
     - 554, 1098, 1120
     - 456, 900, 923
   * - Comparator offset and hysteresis (mV)
     - ``benches/model_comparator.sp``
     - 0.00, −1.21
     - 0.00, −0.81
     - −0.05, −1.71
   * - Heat per one-bit at word 11 and 40 kΩ (fJ)
     - ``benches/dac_tran.sp``
     - 404.9
     - 457.4
     - 352.5

The residual offset is the CDS run's drift per clock over the integrator's gain, and the
capacitances are those that the noise run prints. A negative
hysteresis means that the rising threshold lies below the falling one, so the latch leans
towards toggling.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - SNDR at −6 dBFS, ``sndr_db`` (dB)
     - ≥ 80, stretch ≥ 86
     - 85.93
     - 87.19
     - 84.52
   * - 5% settling after a 1 µW optical step, ``settle_ms`` (ms)
     - stretch ≤ 1
     - 0.832
     - 0.741
     - 0.948
   * - Thermal loop gain, ``thermal_loop_gain``
     -
     - 24.3
     - 27.4
     - 21.2
   * - Closed-loop thermal time constant (ms)
     -
     - 0.277
     - 0.246
     - 0.316
   * - Full-scale heat power at the working point (µW)
     -
     - 2.02
     - 2.29
     - 1.76

These come from the model, with block figures from the model bench of the clean-clone CI run
of commit c661ecd (``signoff run signoff/seiro.toml``). The SNDR meets its limit at every
corner. It meets the stretch of 86 dB only at ss_cold, and misses it by 0.07 dB at tt and
1.5 dB at ff_hot. The settling meets its stretch at every corner. The SNDR comes from one
seeded noise record. Over ten further seeds, as ``doc/plots/model_curves.py`` prints them
from the same logs, it spans 85.2 to 87.1 dB at tt (sigma 0.61 dB), 86.5 to 88.5 dB at
ss_cold and 84.0 to 85.7 dB at ff_hot. Every seed meets 80 dB, and whether tt reaches 86 dB
depends on the seed.

.. image:: plots/model_spectrum.png
   :alt: Model output spectrum at −6 dBFS with the band edge

The model's output spectrum for a −6 dBFS sine at 2.37 kHz, over the record that
``sndr_db`` uses (2^16 bits, Blackman-Harris window), with the 9.77 kHz band edge dashed.
The plot is made by ``doc/plots/model_curves.py`` from the log of the model bench at tt in
the clean-clone CI run of commit c661ecd. The source is the model, with block figures from
that run (schematic with ``int1_core``, ``ota1`` and ``cmfb`` extracted). The script rebuilds
the loop from the printed figures and gets the log's 85.93 dB.

.. image:: plots/model_sndr_level.png
   :alt: Model SNDR against input level, with and without clipping

The model's SNDR against input level, in 2.5 dB steps from −100 to −10 dBFS and 0.5 dB steps
above, all with the same seeded noise. The dashed line is the same loop with its clipping
removed. The two agree within 0.1 dB up to −1.5 dBFS, and the SNDR peaks at 88.2 dB at
−3 dBFS. At −1 dBFS the integrator states reach the measured swing, and the clipped loop
reads 0.4 dB above the free one there, within the scatter of one seeded record (sigma
0.61 dB over seeds at −6 dBFS). Clipping costs 2.6 dB at −0.5 dBFS. At 0 dBFS the loop
overloads with or without clipping. Generator, run and source are those of the spectrum
above.

.. image:: plots/model_step.png
   :alt: Model closed-loop pixel step with its 5% band

The model's pixel rise after a 1 µW optical step at tt, with the band of ±5% of the final
rise (791 mK) and the settling time of 0.832 ms. Generator, run and source are those of the
spectrum above.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench runs the model with its noise off, because ngspice's transient makes none,
from the integrator states of runs A, C and D at clock 44, and counts its ones over the same
256 clocks as the transistors. ``density_gap`` is the largest difference in density, and the
limit is 0.01. The transistor and model counts are those of the loop bench in the clean-clone
CI run of commit c661ecd (extracted and model).

.. list-table::
   :header-rows: 1

   * - Run
     - tt, transistors and model
     - ss_cold, transistors and model
     - ff_hot, transistors and model
   * - A
     - 160, 160
     - 160, 160
     - 160, 160
   * - C
     - 64, 64
     - 64, 63
     - 64, 65
   * - D
     - 192, 192
     - 192, 192
     - 192, 192
   * - ``density_gap``
     - 0
     - 0.0039
     - 0.0039

At every corner the model and the transistors differ by at most one count in 256.

Test logic
----------

The BIST (``rtl/bist.sv``) checks the modulator in production through its test step. It runs
in the 1.2 V domain. While ``test`` is high it alternates ``test_step`` in segments of SETTLE
settling clocks and COUNT counted clocks, SEGMENTS segments a side, base side first, and
counts the ones of ``bs_core`` in the counted clocks of each side. When both sides are counted
it raises ``done``, and ``pass`` with it when the step count less the base count lies inside
0.105 to 0.145 of COUNT × SEGMENTS in whole counts. The counts and flags hold until ``test``
falls, which returns the BIST to idle and clears it. Short alternating segments keep the
pixel's thermal loop, whose time constant is near 0.3 ms, from cancelling much of the step,
as the logic bench's loop-gain cases below show.

At the defaults a test takes 2 × 16 × 288 = 9,216 clocks (1.84 ms at 5 MHz) after ``test`` is
synchronised, counts 4,096 clocks a side and passes a difference of 431 to 593. The ideal
difference is 512.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - BIST clock, 1.2 V, rising at 150 ns of each 200 ns modulator period
   * - rst_n
     - input
     - asynchronous reset, active low
   * - test
     - input
     - starts a test when high, and low returns the BIST to idle and clears it
   * - bs_core
     - input
     - bitstream from the macro
   * - test_step
     - output
     - to the macro's ``test_step`` pin
   * - done
     - output
     - both sides counted
   * - pass
     - output
     - with ``done``, the difference lies inside the window
   * - count_base, count_step
     - output
     - ones counted on each side, 13 bits at the defaults

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Run E
   * - SETTLE
     - 32
     - 32
   * - COUNT
     - 256
     - 64
   * - SEGMENTS
     - 16
     - 1
   * - Window (counts)
     - 431 to 593
     - 7 to 9

The integrator must drive ``clk`` as a vdd_core copy of the modulator clock that rises at
150 ns of the period, 50 ns after phi2 rises, when ``bs_core`` has settled. The BIST's
``test_step`` then changes well before phi1 rises, and the switch drivers retime it to phi1.
``rst_n`` is asynchronous, because the BIST clock may not run while the supplies come up, and
must be held low until they are up and released away from a rising clock edge. ``test`` may
change at any time, as it passes through two synchronising registers. ``done``, ``pass`` and
the counts can be read at leisure once ``done`` is high.

.. list-table::
   :header-rows: 1

   * - Logic bench case
     - Loop gain 0
     - Loop gain 10
     - Loop gain 20
     - Loop gain 30
     - Result
   * - Modulator step 0.10, difference
     - 409
     - 397
     - 402
     - 394
     - fail, as expected
   * - Modulator step 0.125, difference
     - 513
     - 506
     - 500
     - 497
     - pass
   * - Modulator step 0.15, difference
     - 613
     - 604
     - 597
     - 594
     - fail, as expected

``signoff sim signoff/seiro.toml logic --corner tt`` on commit f4aac47 runs the
self-checking bench in Icarus at the defaults and at the run E sizes, and the reset test. It
reported ``failures`` 0 and ``reset_unknowns`` 0, as did the clean-clone CI runs of commits
a1085df and c661ecd. Directed bitstreams with differences of 430, 431, 593 and 594 gave
``pass`` 0, 1, 1 and 0, so both window edges fall where they should. In the modulator
cases a behavioural second-order modulator feeds the BIST, and the pixel's loop gain feeds
the density back against the step. The reset test holds every output
known while reset is held and after it is released.

The flow is the kit's stock OpenROAD flow on the ihp-sg13g2 standard cells, timed at its slow
(1.08 V, 125 °C) and fast (1.32 V, −40 °C) libraries with a 5% derate, and run as ``signoff
sim signoff/seiro.toml flow --corner tt`` on commit f4aac47. The clean-clone CI runs of
commits a1085df and c661ecd gave the same violations and worst slack.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack (ns)
     - 27.18
     - 28.59
   * - Hold slack (ns)
     - 0.29
     - 0.12

The routed logic has no violations, and its worst slack is the fast corner's hold slack of
0.1235 ns. It holds 43 flip-flops and 49 repair buffers in 5,666 µm² of core area.

Run E of the loop bench puts the BIST, compiled for Icarus with SETTLE 32, COUNT 64 and one
segment a side, into the whole circuit on transistors through ngspice's d_cosim, with run A's
inputs (+0.25 V, no working point). The BIST drives ``test_step`` and counts ``bs_core``, and
the bench counts the ones of ``bs`` at the same clocks. The table gives run E of the loop
bench in the clean-clone CI run of commit c661ecd, made at each corner beside runs A to D.
The window for these sizes is 7 to 9, so the differences of 7 at tt and 9 at ss_cold pass
at the window's edges.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Base and step counts of the BIST
     - 41, 48
     - 39, 48
     - 40, 48
   * - Base and step ones of ``bs``
     - 41, 48
     - 39, 48
     - 40, 48
   * - Difference, ``pass``
     - 7, 1
     - 9, 1
     - 8, 1
   * - ``bist_count_errors``
     - 0
     - 0
     - 0

Decimation filter
-----------------

The decimator (``rtl/decimator.sv``) turns ``bs_core`` into signed 20-bit words at
39.06 kS/s that are flat over the whole 9.77 kHz band. Like the BIST, it runs in the 1.2 V
domain on the copy of the modulator clock that rises at 150 ns, and its reset is
asynchronous. A sinc³ stage decimates by 64 to 78.125 kS/s. A symmetric 19-tap FIR then
decimates by 2, corrects the sinc droop and rejects 29.3 to 48.8 kHz, which would fold onto
the band. The FIR adds each pair of taps shifted to each set bit of its coefficient, one term
a clock, so a word takes 49 clocks and no multiplier is needed.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - decimator clock, 1.2 V, rising at 150 ns of each 200 ns modulator period
   * - rst_n
     - input
     - asynchronous reset, active low
   * - bs_core
     - input
     - bitstream from the macro, registered on entry
   * - word[19:0]
     - output
     - signed word in two's complement, held until the next word
   * - valid
     - output
     - high for one clock with each new word, every 128 clocks

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Range
   * - SINC_FACTOR
     - 64
     - 64 or 128, so that the rings' turn and the FIR's sum fit between sinc words
   * - FIR_FACTOR
     - 2
     - 1 and up

Every figure below is for the defaults. A steady ones-density d gives the word
2^18·(2d − 1) exactly, so all ones give +262144, all zeros −262144 and run A's density of
0.625 gives +65536. No bitstream can drive the filter's sum past 1.56 times full scale,
which the 20-bit word holds, so the word never overflows and no flag is needed.

``valid`` first rises at the 1458th rising clock edge after reset is released (291.6 µs),
with the first word whose window lies wholly after reset, and then every 128 clocks
(25.6 µs). The delay through the filter is 724.5 clocks (144.9 µs), which means that each
word is centred on the bit sampled that long before its ``valid`` edge.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Gain of both stages (dB)
     - sinc³ alone (dB)
   * - 1 kHz
     - −0.0002
     - −0.007
   * - 9 kHz
     - +0.0004
     - −0.571
   * - 9.77 kHz, band edge
     - −0.0013
     - −0.673
   * - 29.3 kHz, first alias
     - −82.5
     - −6.33
   * - 30 kHz
     - −95.1
     - −6.66
   * - worst over 29.3 to 48.8 kHz
     - −82.5
     -
   * - worst over 68.4 to 87.9 kHz
     - −50.7
     - −51.4

The passband ripple from DC to 9.77 kHz is 0.0017 dB peak to peak, where the sinc³ stage
alone would droop by 0.673 dB at the band edge. These figures are computed from the taps of
the bit-true reference ``seiro/decimator.py`` on commit 32b78a6, not simulated from the RTL.
The taps have not changed since commit 2b52a13, and the logic bench checks the RTL against
the reference word for word (below).

The FIR repeats its passband around 78.125 kHz and its multiples, the sinc words' rate, so
there only the sinc³ stage rejects. A tone within 9.77 kHz of 78.125 kHz folds into the
band 50.7 dB down at the worst, at 68.4 and 87.9 kHz, and further down near the higher
multiples. The modulator's own shaped noise there costs the decimated SNDR nothing that can
be measured, but a tone coupled in from outside would show. This falls short of rejecting
everything from 29.3 kHz up, as SEIRO architecture (Decimation filter) asks, and it is
listed as an open item (``decimator_alias_78k``).

.. image:: plots/decimator_response.png
   :alt: Gain of the decimation filter to 200 kHz and over the band, with sinc³ alone

The response is drawn by ``doc/plots/decimator_response.py`` from the reference's taps on
commit 2b52a13 (reference, not a simulation of the RTL). The shaded bands fold into the
signal band at the output rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
   * - Model SNDR at −6 dBFS from the bits, ``sndr_db`` (dB)
     - ≥ 80
     - 85.930
   * - The same record decimated, ``decimated_sndr_db`` (dB)
     -
     - 85.907
   * - Loss, ``decimated_sndr_loss_db`` (dB)
     - −0.5 to 1
     - 0.022

The model bench passes the bits of its −6 dBFS record through the reference and takes the
SNDR over the band from the last 512 words, which span the same 65,536 clocks as the bits.
The figures come from ``signoff sim signoff/seiro.toml model --corner tt`` on commit fea17c1
and again, with ``-j 1``, on commit 32b78a6, which gave the same three figures (model,
with ``int1_core``, ``ota1`` and ``cmfb`` extracted).

.. image:: plots/decimated_spectrum.png
   :alt: Spectrum of 512 decimated words for the model's −6 dBFS record, with the band edge

The spectrum of those 512 words, under a Blackman-Harris window, over 0 to 19.5 kHz with the
9.77 kHz band edge dashed. The grey trace is the modulator's bits over the same 13.1 ms,
whose bins have the same width. The plot is made by ``doc/plots/decimated_spectrum.py`` from
the log of ``signoff sim signoff/seiro.toml model --corner tt -j 1`` on commit 32b78a6
(model, with ``int1_core``, ``ota1`` and ``cmfb`` extracted). The script rebuilds the loop
from the printed figures, decimates the record with the reference and gets the log's
85.907 dB.

In ``signoff sim signoff/seiro.toml logic`` on commit a082f65, ``tb/decimator_tb.sv`` ran
40,960 bits through the RTL in Icarus and matched all 309 of the reference's words and their
``valid`` edges, and the reset test found no unknown output while reset was held or after it
was released. The same commit's flow bench (``signoff sim signoff/seiro.toml flow``) routed
the decimator after the test logic through the kit's stock OpenROAD flow, timed at the slow
and fast libraries with a 5 % derate. The filter keeps its line and comb delays in rings of
flip-flops that turn once for each sinc word, so no register needs an enable multiplexer.

.. list-table::
   :header-rows: 1

   * - Flow figure
     - Decimator
   * - Instances
     - 1950
   * - Cell area (µm²)
     - 42,983
   * - Die area at 45 % utilisation (µm²)
     - 104,539
   * - Worst setup slack, slow and fast (ns)
     - 29.58
   * - Worst hold slack (ns)
     - 0.098
   * - Violations of every kind
     - 0

The decimator's flow took 573 s of CPU and 375 s of wall time on two cores in that run.

Mismatch
--------

The spread over the 20 fixed mismatch seeds, read from the run logs of the ``cds`` and ``dac``
benches. The CDS rows come from the clean-clone CI run of commit c661ecd and the heat DAC rows
from the CI run of commit 0050be6. The DAC is unchanged since then, and the later run's worst
DNL is the same. The worst is a magnitude, as the rows judge it, and the mean and sigma
(taken with n − 1) are those of the magnitudes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Corner
     - Worst
     - Mean
     - Sigma
   * - CDS residual offset, ``offset_mv`` (mV)
     - extracted
     - tt
     - 0.275
     - 0.082
     - 0.076
   * -
     -
     - ss_cold
     - 0.253
     - 0.070
     - 0.066
   * -
     -
     - ff_hot
     - 0.295
     - 0.096
     - 0.087
   * - Heat DAC DNL, ``dnl_lsb`` (LSB)
     - schematic
     - tt
     - 0.034
     - 0.014
     - 0.008
   * -
     -
     - ss_cold
     - 0.037
     - 0.017
     - 0.008
   * -
     -
     - ff_hot
     - 0.033
     - 0.013
     - 0.008
   * - Heat DAC idle split, ``idle_mismatch_mv`` (mV)
     - schematic
     - tt
     - 5.83
     - 2.03
     - 1.34
   * -
     -
     - ss_cold
     - 7.36
     - 2.44
     - 1.80
   * -
     -
     - ff_hot
     - 4.81
     - 1.73
     - 1.14
   * - Comparator offset, ``cmp_offset_signed_mv`` (mV)
     - schematic
     - tt
     - 8.19
     - −0.63
     - 4.18

Signed (the drift per clock over the gain, as each log prints them), the extracted offset has
a mean of −0.013, −0.007 and −0.020 mV at tt, ss_cold and ff_hot against a sigma of 0.112,
0.097 and 0.130 mV, so what remains is random. The comparator offset comes from ``signoff sim
mismatch/seiro.toml comparator_mismatch --corner tt -j 6`` on commit f408203 (``make
mismatch``), read from a ramp in steps of 0.625 mV.

.. image:: plots/dac_linearity.png
   :alt: Heat DAC DNL and INL against code, nominal and over 20 seeds

The DNL and INL of every code, nominal and on each of the 20 seeds, are made by
``doc/plots/dac_linearity.py`` from ``signoff sim signoff/seiro.toml dac --corner tt
--samples 0`` and the same bench with its 20 seeds (``-j 1``), on commit dbcaa1e
(schematic). The heat and dummy curves are the two steering states. The worst seed's DNL
here is 0.034 LSB, as in the CI run.

Heat range
----------

In closed loop the pixel's infrared power and the heat from the DAC add up to the power
that holds the pixel at its working point. The heat ranges from zero at density 0 to the
full-scale power at density 1, so the word selects the optical range that the loop can
balance. A smaller word gives finer heat steps over a smaller range. The behavioural model
holds the pixel 30 K above ambient, where the bench pixel's R_B is 40 kΩ, and about twice
as much heat reaches it there as at 100 kΩ.

The table gives the heat per one-bit and the full-scale power (the heat per one-bit at
5 MHz) at R_B = 40 kΩ for every word. For example, at tt with word 15 a 1 µW step of
infrared power moves the density by about 0.27. A second-order loop overloads before
density 0 or 1, so the usable range is narrower than the full scale. The transistor runs
above cover densities from 0.25 to 0.75.

.. list-table::
   :header-rows: 1

   * - Word
     - Per one-bit, tt (fJ)
     - Per one-bit, ss_cold (fJ)
     - Per one-bit, ff_hot (fJ)
     - Full scale, tt (µW)
     - Full scale, ss_cold (µW)
     - Full scale, ff_hot (µW)
   * - 1
     - 4.04
     - 4.49
     - 3.61
     - 0.0202
     - 0.0225
     - 0.0181
   * - 2
     - 14.6
     - 16.4
     - 12.8
     - 0.0729
     - 0.0821
     - 0.0642
   * - 3
     - 31.9
     - 36.0
     - 27.9
     - 0.159
     - 0.180
     - 0.140
   * - 4
     - 55.9
     - 63.2
     - 48.9
     - 0.279
     - 0.316
     - 0.244
   * - 5
     - 86.6
     - 98.0
     - 75.7
     - 0.433
     - 0.490
     - 0.378
   * - 6
     - 124
     - 140
     - 108
     - 0.620
     - 0.702
     - 0.542
   * - 7
     - 168
     - 190
     - 147
     - 0.840
     - 0.952
     - 0.734
   * - 8
     - 219
     - 248
     - 191
     - 1.09
     - 1.24
     - 0.955
   * - 9
     - 276
     - 313
     - 241
     - 1.38
     - 1.56
     - 1.21
   * - 10
     - 340
     - 385
     - 297
     - 1.70
     - 1.93
     - 1.48
   * - 11
     - 410
     - 465
     - 358
     - 2.05
     - 2.32
     - 1.79
   * - 12
     - 487
     - 550
     - 425
     - 2.43
     - 2.75
     - 2.13
   * - 13
     - 568
     - 640
     - 497
     - 2.84
     - 3.20
     - 2.49
   * - 14
     - 654
     - 735
     - 574
     - 3.27
     - 3.67
     - 2.87
   * - 15
     - 744
     - 833
     - 654
     - 3.72
     - 4.17
     - 3.27

The table is printed by ``doc/plots/heat_range.py``. It takes the heat per one-bit at the
full word and 100 kΩ from the loop runs of the clean-clone CI run of commit 46217be
(``heat_fj``, extracted), and scales it to each word and to 40 kΩ by the ``dac_tran``
bench (the DAC alone into the bench pixel, schematic), swept as ``signoff sim
signoff/seiro.toml dac_tran --corner tt,ss_cold,ff_hot --at word=1,...,15 --at
rpix=100k,40k -j 5`` on commit 9f341c0 and kept in ``doc/plots/heat_sweep.csv``. The
script's ``--run`` option takes the full-word figure from another run's log. The loop bench
of the clean-clone CI run of commit c661ecd gave 369.6, 416.8 and 320.9 fJ at the full
word, within 0.5% of the figures that the table is scaled to, so the table was not made
again.

The model runs the same ``dac_tran`` deck at word 11 and 40 kΩ at its own corner and takes
its heat per one-bit as it is: 404.9, 457.4 and 352.5 fJ at tt, ss_cold and ff_hot
(``signoff sim signoff/seiro.toml model --corner tt,ss_cold,ff_hot -j 3`` on commit
8bc714d, and the same in the clean-clone CI run of commit c661ecd). The table gives 410,
465 and 358 fJ there, 1.3 to 1.7% more, because it scales the ``dac_tran`` runs to the loop
bench's whole-circuit figure at the full word, which is 1.3% above the ``dac_tran`` run
there at tt.

The sweep departs from the first-order rules in two ways. Heat grows by 2.00 to 2.05 times
from 100 kΩ to 40 kΩ, not by the 2.5 of 1/R_B, because ``heat`` is not an ideal voltage
source. Its 10 kΩ load and the 0.5 pF on the pixel node share the carrier with R_B. And
the small words get more than their word-squared share of word 15, 3 to 5% more at word 7
and 21 to 24% more at word 1.

Layout
------

Every leaf of the macro is drawn, and every result above marked extracted simulates all of
them from their capacitance-only extraction. Each leaf is drawn by its own short KLayout
script in ``layout/``, which places the kit's PCells and draws every wire by coordinates.
The level above the leaves (``int1``, ``int2`` and ``seiro``) is not drawn yet, so its
wiring is still the schematic's estimate, and the ``tgate`` switches are drawn inside the
two integrator cores and ``cmfb``.

.. image:: int1_core_layout.png
   :alt: int1_core as drawn

``int1_core`` holds 50 capacitor units in one array of six columns by ten rows inside a
ring of dummies, 96 places in all. Every group of each side with more than one unit (Cs,
Cst, Ci, Ch) has its centroid at the array centre, and the p and n sides mirror each other.
The top plates run on TopMetal1, the bottom plates on Metal4 and Metal5, and the two
mirrored switch rows sit below the array. Cst has its top plate on the summing node and its
bottom plate on the OTA gate.

.. image:: int2_core_layout.png
   :alt: int2_core as drawn

``int2_core`` follows the same plan with 24 units in a four by six array inside its ring of
dummies. Every group's centroid is at the centre, which the script asserts, and the two
switch rows below mirror each other.

.. image:: ota1_layout.png
   :alt: ota1 as drawn

.. image:: ota2_layout.png
   :alt: ota2 as drawn

.. image:: cmfb_layout.png
   :alt: cmfb as drawn

The two OTAs are folded cascodes drawn as an nmos row and a pmos row over a channel of bus
lines. Every matched pair is split into halves placed A B B A in ``ota1`` and A B A B, with
the second two halves mirrored, in ``ota2``. Every paired bus line of ``ota2`` runs between
two vss lines over the same span as its partner, so both halves couple alike to the
outputs. ``cmfb``, the switched-capacitor common-mode feedback that each integrator has
its own copy of, holds two sense and two refresh units and their switches.

.. image:: comparator_layout.png
   :alt: comparator as drawn

The comparator's two rows are mirror images about one axis. Its input pair is
interdigitated about a tail drawn as two halves (A B T T A B), and every pair of partner
lines lies side by side between two static lines with the same span, so each net of one side
sees the coupling of its partner. The extracted couplings of partners agree within 0.02 fF.

.. image:: swdrv_layout.png
   :alt: swdrv as drawn

.. image:: lvlup_layout.png
   :alt: lvlup as drawn

.. image:: lvldn_layout.png
   :alt: lvldn as drawn

The switch drivers and the two level shifters are rows of single-finger devices, an nmos
row under one Metal3 line a net and a pmos row above them.

.. image:: heatdac_layout.png
   :alt: heatdac as drawn

The heat DAC's 15 unit sources lie in one row with a dummy at each end, and the units of
every bit pair off about the bit-0 unit in the middle, so each bit's centroid is at the
centre of the row. The script asserts this. The steering pair sits in the row above as
A B B A halves between dummies about the same centre, and the two poly loads (heat and
dummy) stand side by side at the right.

.. image:: bias_layout.png
   :alt: bias as drawn

.. image:: carosc_layout.png
   :alt: carosc as drawn

Each 10 µA output of ``bias`` is drawn as two units of the diode's size, so its pmos row is
common centroid about the middle. ``carosc`` places its 125 fF ramp capacitor beside the
ramp devices. The pictures are made by ``layout/render.py`` (``make render``) from the GDS
that ``make layout`` draws.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Area (µm²)
     - Extracted wiring (fF)
     - DRC
     - LVS
   * - ``int1_core``
     - 44,093
     - 902
     - no error
     - 90 devices, 27 ports
   * - ``ota1``
     - 13,052
     - 394
     - no error
     - 20 devices, 9 ports
   * - ``cmfb``
     - 5,045
     - 94
     - no error
     - 16 devices, 11 ports
   * - ``int2_core``
     - 21,445
     - 428
     - no error
     - 44 devices, 21 ports
   * - ``ota2``
     - 6,770
     - 215
     - no error
     - 18 devices, 9 ports
   * - ``comparator``
     - 1,540
     - 126
     - no error
     - 19 devices, 7 ports
   * - ``lvlup``
     - 405
     - 17
     - no error
     - 6 devices, 6 ports
   * - ``lvldn``
     - 171
     - 9
     - no error
     - 4 devices, 4 ports
   * - ``swdrv``
     - 5,766
     - 324
     - no error
     - 62 devices, 26 ports
   * - ``heatdac``
     - 10,185
     - 242
     - no error
     - 24 devices, 10 ports
   * - ``bias``
     - 3,132
     - 112
     - no error
     - 8 devices, 7 ports
   * - ``carosc``
     - 2,383
     - 101
     - no error
     - 21 devices, 8 ports

The areas, extracted wiring, DRC and LVS come from each leaf's own configuration
(``signoff run signoff/LEAF.toml``) in the clean-clone CI run of commit 149bbd8, where every
leaf ended in SIGNOFF PASS. The wiring is the capacitance-only extraction's total for the
leaf.

Making the plots
----------------

``make plots`` draws the layout pictures, runs the ``dac`` bench at tt with and without
its seeds (about 10 CPU seconds), redraws the DAC plot, prints the heat table into
``build/heat_range.rst``, redraws the decimator's response and redraws the three model plots
and the decimated spectrum. The last four read a model bench log given as ``MODEL_RUN``,
with its command and commit as ``MODEL_LABEL``. Without ``MODEL_RUN`` the target runs the
model bench at tt itself, which took 375 s of CPU on commit 32b78a6. The model plots take
about 10 s and the decimated spectrum about 3 s. Both scripts stop if the rebuilt loop does
not give the log's parameters, its SNDR within 0.5 dB and its settling time, and the
spectrum's script also stops if the log lacks ``decimated_sndr_db`` or its words do not give
it within 0.5 dB. ``make datasheet`` adds the density plot and needs finished loop runs
at the three corners, given as ``LOOP_RUNS`` with their command and commit as
``LOOP_LABEL``. Neither target is part of CI, but ``make test`` checks that the heat table
here is the one that ``doc/plots/heat_range.py`` prints, and that the spectrum's script
decimates the record as the model bench does.
