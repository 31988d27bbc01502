Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan and worked concrete cases through it. A second reading of the
plan added two cases (R2-1 and R2-2). Findings 11 to 15 come from a reading of the later
steps (the drawn core, the model, the test logic and the CPU budget) against the landed
netlists and results, in which nothing was simulated. Findings 16 to 18 come from a
reading of the steps beyond the specification (the noise margin, the on-chip carrier, the
decimation filter and the rest of the macro drawn), again with nothing simulated. Each row below gives the failing case, how severe
it is, what the design does about it and which bench or test covers it now. A part that
is not built yet is named as such and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 0.5/0.5 loop with a 1.0 V reference swings the first integrator to vcm ± 0.67 V per
       side at −6 dBFS and ± 0.8 V at −3 dBFS. An OTA budgeted for ± 0.6 V clips there, which
       costs about 40 dB of SNDR while every DC density row still passes.
     - high
     - Both OTAs and every integrator switch are sized to hold gain over vcm ± 0.8 V at ss_cold
       and 3.0 V. The OTA bench reports the swing at which gain falls 6 dB, and the loop bench
       reports the first integrator's peak excursion.
     - The ``ota`` deck (``ota1_swing_v``, ``ota2_swing_v``) inside the ``model`` bench at
       every corner in CI, where the model clips at that swing; ``loop`` bench ``int1_peak_v``
       in CI; ``tests/test_model.py``, in which a small swing drops the model's SNDR; and the
       ``[[fault]]`` ``ota1_cascode_bias_length``, whose swing of 0.13 V fails ``sndr``.
   * - 2
     - A current output into the 100 kΩ pixel at a 20 MHz carrier loses heat to node
       capacitance (59 % left at 50 fF, 33 % at 100 fF), and the heat row, which compares two
       sides, cannot see a scale error.
     - high
     - The DAC steers current between two kit poly loads of about 10 kΩ and drives the coupling
       capacitor with a voltage. The heat per one-bit is printed.
     - ``loop`` bench ``heat_fj`` at every corner. The model's own DAC-into-pixel run is not
       built yet.
   * - 3
     - A 20 MHz carrier puts 1.8 periods into the 90 ns window, so a one-bit is not zero-mean and
       the heat node walks past its compliance at high density.
     - medium
     - The bench carrier completes one period inside each phi2 window, and a cell whose gate is
       off splits its current between the two loads, so no bit-rate step reaches the pixel.
     - ``loop`` bench ``heat_mismatch_pct`` and ``dac`` bench ``idle_mismatch_mv`` in CI, and
       the ``dac_tran`` bench through ``make blocks``.
   * - 4
     - In closed loop the pixel sits 20 K or more above ambient, where a current drive loses heat
       as I²R_B and cannot balance a 1 µW step.
     - medium
     - Voltage drive makes heat grow as R_B falls. The model computes heat at the working-point
       temperature and the word selects the range.
     - The ``model`` bench, whose own DAC run into the bench pixel at word 11 and 40 kΩ (30 K
       above ambient) sets the loop gain of its ``settle_ms`` run, and the datasheet's heat
       range table, from a ``dac_tran`` sweep of every word at R_B of 100 and 40 kΩ, where
       heat grows 2.00 to 2.05 times.
   * - 5
     - About 400 devices at 9 µs a PSP evaluation make a 600-clock loop deck take 40 to 50
       minutes at one corner.
     - medium
     - The loop bench is four runs of 300 clocks side by side, and runs that measure no heat keep
       the carrier static. CPU a clock was measured at tt and ss_cold and sets the bench's time
       limit.
     - The loop bench's CPU a clock at every corner in CI and the ``cpu`` bench through ``make
       cpu``, both recorded in the README, and the CI wall time.
   * - 6
     - In closed loop the test step's density shift decays during a 4096-clock count, so the count
       difference runs from 146 to 512 with word and pixel.
     - medium
     - The BIST alternates the step in segments of 32 settling and 256 counted clocks, which the
       thermal loop cannot follow.
     - ``logic`` bench in CI (``tb/bist_tb.sv``). A behavioural modulator closed through a 7 ms
       pixel at loop gains of 0, 10, 20 and 30 gives differences of 513 to 497 at the 0.125
       step (``signoff sim signoff/seiro.toml logic`` at commit 25d773e, behavioural model in
       Icarus), and each of these cases must pass.
   * - 7
     - The loop bench drives ``test_step`` itself, so the BIST, its level shifter and its timing
       into Cwp are never shown together.
     - medium
     - Segment length and count become parameters, and a short BIST sequence runs inside a
       transistor run through d_cosim (see R2-2).
     - ``loop`` run E at every corner in CI. The BIST in Icarus drives ``test_step`` into the
       macro's ``lvlup`` and counts ``bs_core``, its counts are checked against ``bs`` (row
       ``bist_counts_on_transistors``), and the run prints the edges of Cwp's select
       (``bist_ts_select_errors``).
   * - 8
     - The BIST clock rises at 150 ns, so Cwp's selects could switch in the middle of phi2 and
       briefly short vcm to a reference.
     - low
     - ``swdrv`` passes the test step on only while phi1 is high.
     - ``loop`` run B probes Cwp's crossed-reference select and prints ``ts_select_errors``, the
       count of its edges away from a phi2d edge.
   * - 9
     - An offset taken from output drift at zero input reads 0.00 mV when OTA1 sits at a rail or
       Ci is shorted, so such a seed would pass.
     - medium
     - The offset is the drift divided by the integrator gain measured in the same run, and is
       printed only where that gain is at least a quarter of its design value. It is taken
       after 20 clocks, when the CMFB has settled.
     - ``cds`` bench, and ``tests/test_cds_dead_integrator.py``, which runs it at tt on a copy
       with Ci shorted and expects no finite figure.
   * - 10
     - After edges and slewing at 30 V/µs, 69 ns of phi2 remain, and seven time constants at
       50 MHz take 64 ns.
     - low
     - OTA1 is sized for GBW of at least 60 MHz and slew of at least 40 V/µs at ss_cold with the
       full summing-node load.
     - The ``ota`` deck with the extracted core as its phi2 load, run inside the ``model``
       bench at every corner in CI. OTA1 slews at 34.5 V/µs at ss_cold, under the 40 V/µs
       of the fix (Design failures, OTAs), and the model settles each integrator with the
       slew measured there.
   * - R2-1
     - Runs A to D varied only the signal input and the test step, so a swapped or dead
       working-point input would pass every row.
     - medium
     - Run D applies +0.3 V at the signal input and +0.8 V at wpp − wpn. Its ideal density,
       0.75, includes the working-point term, so a swapped input reads 0.55 and a dead one 0.65.
     - ``loop`` run D through ``density_error``; ``density_gap`` once the model exists.
   * - R2-2
     - No run joins the BIST to the transistors, and one full segment a side needs 576 clocks,
       over the 350-clock limit of a whole-circuit run.
     - medium
     - Segment length becomes a parameter next to the segment count, and a d_cosim run at each
       corner lets the BIST drive ``test_step`` and count ``bs_core`` over 32 + 64 clocks a side.
     - ``loop`` run E, 216 clocks at every corner in CI, row ``bist_counts_on_transistors``.
   * - 11
     - One p-side Ci unit off its summing plate leaves the offset unchanged, because the offset
       bench divides drift by the gain measured in the same run, and LVS refuses such an open
       anyway, so it could never serve as the layout fault.
     - high
     - The layout fault is a slip that LVS passes and only extraction shows: one side's sampling
       top plate (jp, where Cs and Cwp meet) routed along the phi1 line, about 1 fF. The drawn
       core's own row, the nominal offset with no mismatch samples against 0.5 mV, catches it
       (5.7 mV at tt in the clean-clone CI run of commit 0050be6). The summing plate (sp)
       routed the same way moved the offset only from 0.012 mV to 0.076 mV, because sp floats
       through both phi1 edges and the charge returns.
     - The ``[[fault]]`` of ``signoff/int1_core.toml`` and that configuration's offset row at
       tt, ss_cold and ff_hot on the extracted core.
   * - 12
     - CI fits under its 120-minute limit only if the loop's CPU a clock halves, since the loop,
       run E, and a sampled row on the drawn core with a sampled fault would reach about 104
       minutes.
     - medium
     - The drawn core's row is unsampled. The loop deck's tolerances were chosen so that its CPU a
       clock halves, with every density compared against a reltol 1e-4 run.
     - The side-by-side CPU and density comparison and the CI wall time, both in the README.
   * - 13
     - With the step alternating every 288 clocks, loop gains of 0 to 30 give count differences of
       512 to 502, so a BIST that lost its upper compare would pass. Taken inclusively, 512 ± 82
       also passes 430 and 594.
     - medium
     - The window is 431 to 593 inclusive, with directed cases at 430, 431, 593 and 594 and
       modulator steps of 0.10, 0.125 and 0.15, each expecting its own flag.
     - ``logic`` bench in CI, which also runs the directed cases at 64 clocks a side (6, 7, 9
       and 10), and the ``[[fault]]`` ``bist_low_bound_rounded_down``, whose window starts at
       430 and fails two directed cases.
   * - 14
     - The noise bench built its own copy of the phi2 network with a 65 fF summing estimate, so a
       drawn core would leave the noise figure unchanged.
     - medium
     - The noise deck instantiates ``int1_core`` held in phi2 and measures the summing and gate
       capacitances by AC in the same run.
     - ``noise`` bench in CI, which simulates the extracted core.
   * - 15
     - The model's SNDR would leave out the OTA's own noise, reading about 2 dB high at −6 dBFS,
       so the 86 dB stretch row would print as met.
     - low
     - The model adds the OTA's sampled noise from the same corner's noise terms.
     - The ``model`` bench, which prints ``noise_ota_uv`` and the kT/C terms beside
       ``sndr_db`` at every corner in CI. With them the SNDR is 82.1 to 85.0 dB and the
       86 dB stretch row is missed at every corner.
   * - 16
     - An on-chip carrier oscillator that runs on through the window loses heat at the fast
       corner while its duty cycle still looks right. Its half period C·V/I moves ±10 % with the
       capacitor corners alone, and below 45 ns a second period starts inside the 90 ns window,
       so the energy per one-bit falls 4.4 % at 44 ns and 11.4 % at 40.5 ns. The heat row
       compares two densities that shift alike and passes.
     - high
     - The carrier is a one-shot in each window: it rises with phi2, falls when a bias current's
       ramp on a ``cap_cmim`` unit reaches its threshold, and stays low until phi2 falls. Its
       high half must lie from 35 to 55 ns at every corner and crossing, its energy per one-bit
       within 5 % of the bench carrier's, and the model takes its heat from the mode the loop
       uses.
     - The ``carosc`` bench at tt, ss_cold and ff_hot in CI, with the rows
       ``carosc_high_half``, ``carosc_energy_ratio``, ``carosc_extra_transitions`` and
       ``carosc_cut_doublets``; ``tests/test_carrier.py`` for the window counts that its post
       script takes; the ``[[fault]]`` ``carosc_ramp_reset_phase``, whose carrier stays high for
       90 ns; and the ``model`` bench, whose ``dac_tran`` run uses carosc's carrier. ``make
       crossings`` runs the bench at the four crossings.
   * - 17
     - A sinc³ filter straight down by 256 does not deliver the 9.77 kHz band. Its output rate
       of 19.53 kS/s leaves no transition band, it is 11.8 dB down at the band edge, and a
       10.53 kHz tone aliases to 9.0 kHz only 4.1 dB below a real 9 kHz tone. A 1 kHz SNDR check
       cannot see it.
     - medium
     - A sinc³ stage by 64 (0.67 dB droop at 9.77 kHz), then a symmetric FIR by 2 to 39.06 kS/s
       that corrects the droop and rejects 29.3 kHz and up. Known answers at 1, 9 and 30 kHz,
       and the decimated SNDR judged over the whole band.
     - ``tests/test_decimator.py`` in ``make test``, with the reference's known answers at
       1, 9 and 30 kHz and the RTL's taps against the reference's; the decimator's Icarus bench
       ``tb/decimator_tb.sv`` and its reset test ``tb/decimator_reset_tb.sv`` in the ``logic``
       bench in CI (rows ``logic_bench`` and ``logic_reset``); its flow in the ``flow`` bench
       (rows ``flow_violations`` and ``flow_slack``); the ``model`` bench's row
       ``decimated_sndr`` at every corner; and the ``[[fault]]``
       ``decimator_comb_delay_own_output``, which fails ``logic_bench``. The rejection near
       78.125 kHz, where only the sinc³ stage acts, stands in ``signoff/pending``.
   * - 18
     - The noise target did not match the SNDR and power targets. 24 µV at ff_hot gives about
       83.1 dB on the model, short of the 84 dB aimed for there, and 3 mW at 85.0 dB would lower
       the Schreier figure of merit to 150.1 dB.
     - low
     - At most 21.5 µV at every corner, extracted, and power only as the figure of merit
       allows: P_tt ≤ 1.93 mW × 10^((SNDR_tt − 83.5 dB)/10).
     - The ``noise`` and ``model`` benches at every corner in CI, with the drawn core and OTA1
       extracted, the ``power`` row at tt, and the figure of merit that the README's results
       compute from ``sndr_db`` and ``power_mw`` of the same CI run. In the clean-clone CI run
       of commit c661ecd the noise is 17.3, 14.4 and 20.1 µV and the SNDR 85.9, 87.2 and
       84.5 dB at tt, ss_cold and ff_hot, with 2.51 mW and a figure of merit of 151.8 dB at
       tt.
