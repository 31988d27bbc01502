Verification
============

SEIRO is judged by ``signoff`` on the benches below, at the specification's three corners
(tt: 3.3 V, 27 °C; ss_cold: 3.0 V, −40 °C; ff_hot: 3.6 V, 85 °C), with 20 fixed mismatch
seeds where matching matters. The README gives every row's result with its margin. Here we
keep the detail behind those rows: what each bench simulates, the test logic and the
behavioural model, the block figures that no row judges, the mismatch spreads, the
comparator's kickback, the loop deck's cost and the history of CI's run time. Every figure
names the run that made it and whether it comes from the schematic, the extracted layout or
the model.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it simulates
     - Figures
   * - ``cds``
     - int1 loaded by ``int2_core`` itself, 61 clocks; the offset is the output drift at zero input divided by the gain measured in the same run
     - ``offset_mv``, ``gain``
   * - ``noise``
     - ``.noise`` of OTA1 with ``int1_core`` held in its integrating phase, then kT/C from the capacitances that the same deck measures by AC on the core (``benches/noise_post.py``)
     - ``input_noise_uv`` and its parts, ``noise_*_ff``
   * - ``dac``
     - heatdac at DC, 16 codes in each steering state
     - ``dnl_lsb``, ``inl_lsb``, ``lsb_ua``
   * - ``stability``
     - loop gain by injection between each core and its OTA input, with the cores' switches held static in each phase, differential and common mode
     - ``int1_pm_deg``, ``int2_pm_deg``, ``int1_cm_pm_deg``, ``int2_cm_pm_deg``
   * - ``ota``
     - each OTA open loop, loaded by its own core in the integrating phase
     - ``*_gain_db``, ``*_gbw_mhz``, ``*_slew_v_us``, ``*_swing_v``
   * - ``loop``
     - the whole macro from a supply ramp, five ngspice runs side by side (``benches/loop.py`` fills the deck ``benches/loop.sp``), then the model from the runs' states
     - ``density_error``, ``density_shift``, ``heat_fj``, ``heat_mismatch_pct``, ``power_mw``, ``startup_us``, ``int1_peak_v``, ``density_gap``, ``bist_count_errors`` (run E)
   * - ``loop_reference``
     - runs A to D at reltol 1e-4 with default tolerances, to check the loop deck's options
     - ``density_*``, ``ones_*``
   * - ``cpu``
     - run A of the loop for 20 clocks
     - CPU seconds a clock
   * - ``model``
     - block runs at the corner, then the behavioural model (``benches/model.py``), and the model's record through the decimation filter
     - ``sndr_db``, ``decimated_sndr_db``, ``decimated_sndr_loss_db``, ``settle_ms`` and every model parameter
   * - ``comparator``
     - the comparator from a source through 1 kΩ (delay, polarity, offset ramp), and two more copies, each driven by the second integrator held in phi1 at +1 mV or −1 mV
     - ``cmp_delay_ns``, ``cmp_errors``, ``cmp_offset_mv``, ``cmp_offset_signed_mv``, ``cmp_idd_ua``, ``cmp_kickback_mv``, ``cmp_kickback_diff_mv``, ``cmp_decision_errors``, ``cmp_held_input_mv``
   * - ``carosc``
     - the heat DAC into the bench pixel from the ``carrier`` pin through carosc's select and from carosc's own carrier, and a third carosc whose ``carrier_ext`` moves inside two of six windows (``benches/carosc_post.py`` counts the windows)
     - ``high_half_ns``, ``energy_ratio``, ``extra_transitions``, ``cut_doublets``
   * - ``dac_tran``, ``bias``, ``swdrv``, ``levels``
     - each block's shortest bench
     - printed for the datasheet
   * - ``logic``
     - the test logic's self-checking Icarus bench at 4096 and at 64 clocks a side, the decimator's bench against its reference's words, and the reset test of each (``benches/logic.py``)
     - ``failures``, ``reset_unknowns``
   * - ``flow``
     - the test logic and then the decimator through the kit's stock OpenROAD flow, routed and timed at the slow and fast corners with a 5 % derate (``benches/flow.py``, ``flow/``)
     - ``violations``, ``worst_slack_ns``, summed and worst over both designs

The loop runs share one deck. Each counts the ones-density over 256 clocks after 12
start-up clocks and 32 settling clocks.

.. list-table::
   :header-rows: 1

   * - Run
     - inp − inn
     - wpp − wpn
     - test_step
     - carrier
     - Ideal density
   * - A
     - +0.25 V
     - 0
     - low
     - carosc
     - 0.625
   * - B
     - +0.25 V
     - 0
     - rises at clock 12, 150 ns
     - carosc
     - 0.750
   * - C
     - −0.5 V
     - 0
     - low
     - static
     - 0.250
   * - D
     - +0.3 V
     - +0.8 V
     - low
     - static
     - 0.750
   * - E
     - +0.25 V
     - 0
     - driven by the BIST
     - static
     - 0.625, then 0.750

Runs A and B hold ``carrier_ext`` low, so their heat comes from carosc. The other runs hold
it high, and the ``carrier`` pin is at 0 in every run, so they carry no carrier. Their heat
is not stopped: every cell steers to the dummy in each one-bit window, so ``heat`` carries a
one-sided pulse, which those runs do not measure. Run D drives
the working-point input, so a swapped or open working-point path moves its density to 0.55
or 0.65. Run E is 216 clocks long and joins the test logic to the macro
through ngspice's d_cosim with Icarus, with one segment of 32 settling and 64 counted clocks
a side (see Test logic below). The bench pixel is the plan's: R_B = 100 kΩ at 300 K with a TCR of
−2 %/K, 5e-8 W/K and 7 ms, 0.5 pF on its node, fed through 10 pF.

None of ``make loop``, ``cpu``, ``blocks``, ``crossings``, ``mismatch``, ``plots`` and
``datasheet`` is part of CI.

``make loop`` runs the loop bench at tt through ``signoff sim`` and follows the bench's log
while its five runs go. The log first names the deck's options, then gives a line for each
run every 20 clocks with the clock reached and the CPU a clock so far, and a line when the
run finishes. At the end signoff prints every figure of the bench (densities and ones
counts, heat, power, start-up and swings) and its verdict on each row that names one. The
row model_agreement judges density_gap, which the bench takes from the behavioural model
after the runs, with block runs of its own at the same corner. In the clean-clone CI run of commit a1085df on 8 cores,
with every other bench of the configuration running beside it, the loop bench took 850 s
at tt, where run A was made again at reltol 1e-4, 740 s at ss_cold, where no run stopped,
and 1030 s at ff_hot, where runs A and B were made again. Run E cost 1.70 to 1.74 s of CPU
a clock against 1.0 to 1.3 s for runs A to D that did not stop, and the model's block runs
about 80 to 100 s of CPU a corner.

Test logic
----------

The BIST (``rtl/bist.sv``) runs in the 1.2 V domain from a copy of the modulator clock that
rises at 150 ns, when ``bs_core`` has settled. While ``test`` is high it alternates ``test_step``
in segments of SETTLE settling and COUNT counted clocks, SEGMENTS segments a side, and
counts the ones of ``bs_core`` on each side. It raises ``done`` at the end, and ``pass`` with it
when the step count minus the base count lies from 431 to 593 at the default 4096 clocks a
side. The window is the whole counts inside 0.105 to 0.145 of COUNT × SEGMENTS, so it
follows the parameters. Reset is asynchronous, because the BIST clock may not run while the
supplies come up, and ``test`` passes through two synchronising registers.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - BIST clock, rising at 150 ns of each 200 ns period
   * - rst_n
     - input
     - asynchronous reset, active low
   * - test
     - input
     - starts a test when high; low returns the BIST to idle and clears it
   * - bs_core
     - input
     - bitstream from the macro
   * - test_step
     - output
     - to the macro's ``test_step`` pin
   * - done, pass
     - output
     - end of the test, and the difference inside the window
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

``signoff sim signoff/seiro.toml logic --corner tt`` compiles and runs the BIST's three
Icarus simulations and the decimator's two (Decimation filter below), and prints each case.
``signoff sim signoff/seiro.toml flow --corner tt`` runs the stock flow on two cores, first
for the BIST in ``build/flow/bist/`` and then for the decimator in
``build/flow/decimator/``, and prints each design's violations, setup and hold slack, area
and CPU from the flow's own reports, then the sum of the violations and the worst slack. At
commit f4aac47 the logic bench took about 2 s of CPU and the flow 100 s (78 s wall), with
the BIST alone. Run E runs with
the loop bench. To make it alone, run ``python3 benches/loop.py --runs e`` with
``SIGNOFF_DIR``, ``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``, ``SIGNOFF_VDD``, ``SIGNOFF_VDD_CORE``,
``SIGNOFF_CORNER`` and ``SIGNOFF_TEMP`` set as signoff sets them, and ``SPICE_USERINIT_DIR``
naming a folder whose ``.spiceinit`` loads the kit's OSDI models.

Decimation filter
-----------------

The decimator (``rtl/decimator.sv``) turns ``bs_core`` into signed 20-bit words at
39.06 kS/s that are flat over the whole 9.77 kHz band. It runs in the 1.2 V domain on the
BIST clock, in two stages. A sinc³ stage decimates by 64 to 78.125 kS/s. Its registers are
19 bits wide (3·log2 64 + 1) and wrap modulo 2^19, which leaves every sinc word exact, so
no overflow needs to be detected. A symmetric 19-tap FIR then decimates by 2, lifts the
sinc droop of 0.67 dB at the band edge and rejects 29.3 to 48.8 kHz, which would fold onto
the band. We did not take sinc³ straight down by 256: at 19.53 kS/s it leaves no
transition band, it is 3 dB down at 5.1 kHz and 11.8 dB down at the band edge, and a
10.5 kHz tone folds to 9 kHz only 4 dB below a real one.

The comb delays and the FIR's delay line are bit-serial. Each word sits in a ring of 19
flip-flops that shifts every clock, so no register needs an enable multiplexer and no word
needs a read multiplexer. A counter of 19 clocks runs beside the rings, and every ring shows
bit 0 of its word while the counter is at zero. At each sinc word the third integrator is
held in a capture register until the counter comes round to zero (at most 18 clocks), and
then the rings make one turn of 19 clocks, LSB first. In that turn the comb subtracts
serially, each ring of the line takes the bits of the ring before it, and the newest word
goes from the comb straight into the FIR, so the line keeps only 18 words. The words are
stored without the mid-scale offset (0 to 2^18), and the offset is taken off the sum once.

In the same turn nine serial adders form the sums of the symmetric pairs of taps. Each
clock, the coefficients whose pair sum has a 1 in that bit (and the centre tap's, if the
centre word has) are added into an 18-bit sum that shifts right by one bit a clock, and one
more clock takes the pair sums' carries. After every second sinc word the word is taken from
that sum and the bits it shifted out. The rounding and the mid-scale offset enter the sum as
two more terms, so the result is exact and the only rounding is that of the word. For
example, at a steady density of one half every stored word is 2^17, and the turn sums
2^17·2^15 + 2^13 − 2^32, which gives the word 0. The word is registered 50 clocks after its sinc
word, as in the reference, which keeps the latency of the first design (a clock for each of
the taps' 49 set bits, and one to round). The taps sum to 2^15, and a steady ones-density d
gives exactly 2^18·(2d − 1): all ones give +262144 and all zeros −262144. No bitstream can
drive the sum past 1.56 times full scale, which the word holds. Rounding the word adds noise
113 dB under a −6 dBFS sine in the band (measured in ``tests/test_decimator.py``), 27 dB
under the modulator's own noise at tt.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - BIST clock, rising at 150 ns of each 200 ns period
   * - rst_n
     - input
     - asynchronous reset, active low
   * - bs_core
     - input
     - bitstream from the macro, registered on entry
   * - word[19:0]
     - output
     - signed word, two's complement, ±262144 at densities 1 and 0; holds until the next word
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
     - 64 or 128, so that the wait for the rings and their turn of 3·log2 SINC_FACTOR + 2
       clocks end before the word is due, 50 clocks after its sinc word
   * - FIR_FACTOR
     - 2
     - 1 and up

The taps were designed by least squares on the sinc words' rate (1/droop up to 9.77 kHz,
zero from 29.3 to 39.06 kHz, 400 points on each band), rounded to integers, and the
centre tap takes what the DC gain needs. ``seiro/decimator.py`` holds the design and the
taps, and ``make test`` checks that they agree with each other and with the RTL. Only
sinc³ guards the bands around 78.1 kHz and its multiples, where the FIR repeats its
passband, and it rejects the edges of the first of them (68.4 and 87.9 kHz) by 50.7 dB.
The modulator's shaped noise there costs the decimated SNDR nothing measurable, but a tone
from outside at those frequencies would fold into the band 50.7 dB down.

The decimator does not ride in run E of the loop bench. Its first word comes at clock 1458,
and no setting of its factors brings it inside run E's 216 clocks, because the FIR needs 22
sinc words of at least 64 clocks each before its first word. Its words are therefore checked against the reference in Icarus only,
on a bitstream that the model wrote.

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

The passband ripple from DC to 9.77 kHz is 0.0017 dB peak to peak. These figures are the
reference's response from its coefficients, which ``doc/plots/decimator_response.py`` draws
into ``doc/plots/decimator_response.png``.
``valid`` first rises at the 1458th rising clock edge after reset release (291.6 µs), with
the first word whose window lies wholly after reset, and then every 128 clocks. The delay
through the filter is 724.5 clocks (144.9 µs): each word is centred on the bit sampled that
long before its valid edge.

.. list-table::
   :header-rows: 1

   * - Check
     - What it does
     - Judged by
   * - ``tests/test_decimator.py``
     - known answers of the bit-true reference ``seiro/decimator.py``: all ones, all zeros
       and two fixed densities, the sinc³ impulse response against three boxcars, the first
       valid edge, gains at 1 kHz and 9 kHz within 0.2 dB, a full-scale 30 kHz tone at least
       60 dB down, garbled and short bitstreams refused, words against a direct convolution
       (at least 99 % equal, none more than 1 LSB apart), the rounding noise, and the case
       files against their generator
     - ``make test``
   * - ``decimator`` in the ``logic`` bench
     - ``tb/decimator_tb.sv`` feeds the 40960 bits of ``tests/cases/decimator_bits.mem``
       and compares every word and the clock edge of its valid with
       ``tests/cases/decimator_words.mem`` (309 words)
     - ``failures``, row ``logic_bench``
   * - ``decimator_reset`` in the ``logic`` bench
     - ``tb/decimator_reset_tb.sv``: unknown bits while reset is held, a release between
       edges and a second reset in a run; the first valid edge must be the 1458th
     - ``reset_unknowns``, row ``logic_reset``
   * - ``flow``
     - the decimator through the stock flow after the test logic (``flow/decimator/``), with
       the test logic's clock, derates and input delay of ``bs_core``
     - ``violations``, ``worst_slack_ns``, rows ``flow_violations`` and ``flow_slack``
   * - ``model``
     - the model's −6 dBFS record (the bits that give ``sndr_db``) through the reference,
       and the SNDR over the band of its last 512 words, which span as many clocks (65536)
       as the bits
     - ``decimated_sndr_loss_db``, row ``decimated_sndr`` (−0.5 to 1 dB)

The case files are written by ``tests/cases/decimator_bitstream.py``: all ones and all
zeros, the ideal loop's −6 dBFS sine on a DC of 0.3, a full-scale 30 kHz tone from a
first-order loop, seeded random bits and a density of one third. Because ``make test``
checks that the committed files are its output, a change to the reference that moves a
word fails there until the files are written again. The planted fault
``tests/faults/decimator_comb_delay_own_output.patch`` feeds the third comb's delay
register from the comb's own output.

The logic and flow figures below come from runs on commit a082f65.
``signoff sim signoff/seiro.toml logic`` matched all 309 words with no unknown output. With
the planted fault applied to a copy, ``benches/logic.py`` counted 302 failed words there.
The model figures come from commit fea17c1, and the reference has not changed since.
``signoff sim signoff/seiro.toml model --corner tt`` (int1_core, ota1 and cmfb extracted)
gave ``sndr_db`` 85.930 dB and ``decimated_sndr_db`` 85.907 dB, a loss of 0.022 dB.

``signoff sim signoff/seiro.toml flow`` routed the decimator with no violation. It took 573
s of CPU and 375 s of wall time on two cores, 369 s of CPU of it in detailed routing,
against 259 s of CPU for the BIST in the same run. Synthesis maps the decimator for area
(``ABC_AREA`` in its flow configuration), which leaves more than 29 ns of setup slack, and
gave 37,409 µm², 73 % of it flip-flops. The first design, with the line in parallel
registers, took 1786 s of CPU and 1002 s of wall time at commit fea17c1 (Design failures,
Decimation filter), and its figures are kept in the table.

.. list-table::
   :header-rows: 1

   * - Flow figure
     - Decimator
     - First design (fea17c1)
     - BIST
   * - instances
     - 1950
     - 4279
     -
   * - cell area (µm²)
     - 42,983
     - 74,826
     - 5,666
   * - die area, at 45 % and 35 % utilisation (µm²)
     - 104,539
     - 186,425
     - 24,761
   * - worst setup slack, slow and fast with 5 % derate (ns)
     - 29.58
     - 29.63
     - 27.18
   * - worst hold slack (ns)
     - 0.098
     - 0.173
     - 0.124
   * - violations of every kind
     - 0
     - 0
     - 0

Behavioural model
-----------------

``seiro/model.py`` is the loop in numpy and numba, one update a clock, with states in volts
differential. Each integrator adds its capacitor ratio times its input less the selected
reference, less the gain error and leak of its OTA's DC gain, settles for the 88 ns left of
phi2 under its closed-loop time constant and slew rate, and clips at its OTA's measured
swing. The first integrator also carries its residual offset after CDS and its sampled
noise (the kT/C and OTA terms of the noise estimate, drawn from a seeded generator), and the
comparator has an offset and a hysteresis. The pixel loop holds the bench pixel 30 K above
ambient, where R_B is 40 kΩ, with word 11 and 0.8 V on the working-point input. A bridge at
1.0 V reads R_B against its working-point value, and a fixed conditioning gain of 24 between
the bridge and the input gives a loop gain of about 24 at tt. The heat per one-bit is the
model's own run of the ``dac_tran`` deck (the heat DAC into the bench pixel) at word 11 and
40 kΩ, the working point's word and R_B, with carosc's carrier, as in the loop runs that
measure heat. ``.param internal = 0`` in that deck gives the ideal 45 ns pulse instead.

The ``model`` command bench (``benches/model.py``) simulates every figure it uses at its own
corner, in five block runs under ``$SIGNOFF_DIR/blocks``, two at a time: the ``ota``, ``cds`` and
``noise`` decks, ``benches/model_comparator.sp`` (slow ramps up and down for the comparator's
offset and hysteresis) and the ``dac_tran`` deck at the working point. It prints ``sndr_db`` for a −6 dBFS sine from a Blackman-Harris FFT of 2^16 bits
over the 9.77 kHz band, ``settle_ms`` for a 1 µW optical step to 5%, and every parameter it
used. Run it with ``signoff sim signoff/seiro.toml model --corner tt --out build/model``. It
cost 108 to 117 CPU seconds a corner in the clean-clone CI run of commit a8bedd7, nearly
all in the block runs. ``make setup`` installs numpy, numba and matplotlib from
``requirements.txt``. Its tests, with known
answers for the quantization noise, the SNDR code and the thermal time constant, are in
``tests/test_model.py`` and run with ``make test``. The loop bench runs the same model with its
noise off, because ngspice's transient makes none, from the integrator states of runs A, C
and D at clock 44, and prints ``density_gap``. Its block runs are the ``ota``, ``cds`` and
comparator decks and the noise deck's capacitance measurement without its ``.noise``
analysis, because the noise terms and the heat per one-bit are not used there. The planted fault
``tests/faults/ota1_cascode_bias_length.patch`` draws OTA1's cascode bias diode 20 µm long,
and the model's clipping fails ``sndr``.

On-chip carrier
---------------

The ``carosc`` bench (``benches/carosc.sp``) holds three copies of carosc, each on its own
bias block fed with an ideal 10 µA. p2 and p2b are ideal copies of phi2 in place of the
switch drivers' buffers, so in the macro the high half is a fraction of a nanosecond longer.
The first copy selects the ``carrier`` pin, which carries the bench carrier (rising with
phi2, 45 ns high), and the second its own carrier. Each steers the heat DAC at the full word
into the bench pixel through the same ideal gates as the ``dac_tran`` deck, so the two
modes pass the same select and differ only in the carrier. The third copy gets its mode
through an lvlup, and ``carrier_ext`` rises 35 ns into the second of six windows and falls
35 ns into the fourth. Its pin carries a 25 ns carrier, because with 45 ns the two modes
fall within a nanosecond of each other and a cut window would look whole (Design failures,
On-chip carrier).

The deck measures the heat per one-bit of the first one-bit from rest, from 95 to 295 ns,
as ``dac_tran`` does, and writes the carriers to ``carosc.raw``. ``benches/carosc_post.py``
then reads each phi2 window between the 50 % crossings of phi2 (``seiro/carrier.py``, with
tests in ``tests/test_carrier.py``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``high_half_ns``
     - from the rise of phi2 to the fall of carosc's carrier, at 50 % of dvdd, in the window furthest from 45 ns of six. A carrier that never falls counts the whole window.
   * - ``energy_ratio``
     - heat per one-bit with carosc's carrier over that with the bench carrier
   * - ``extra_transitions``
     - windows in which carosc's carrier crosses 50 % more than once, counted from 3 ns after phi2 rises to its fall
   * - ``cut_doublets``
     - windows of the third copy whose carrier is not high at the start, has more than one transition or falls more than 2 ns away from the carrier of the mode that ``carrier_ext`` held as the window opened

The rows are judged at tt, ss_cold and ff_hot. The figures below come from ``signoff sim
signoff/seiro.toml carosc --corner tt``, then ``ss_cold`` and ``ff_hot``, on commit 0339b9c,
all schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ``high_half_ns``
     - 35 to 55
     - 47.27
     - 45.72
     - 47.81
   * - ``energy_ratio``
     - 0.95 to 1.05
     - 1.0088
     - 1.0089
     - 1.0088
   * - ``energy_bench_fj``
     -
     - 362.5
     - 406.9
     - 315.8
   * - ``energy_internal_fj``
     -
     - 365.6
     - 410.5
     - 318.6
   * - ``extra_transitions``
     - 0
     - 0
     - 0
     - 0
   * - ``cut_doublets``
     - 0
     - 0
     - 0
     - 0

The bench costs 14.8, 18.9 and 16.5 s of CPU at tt, ss_cold and ff_hot, signoff included.
CI runs it at those three corners and the planted fault runs it again at each, so it adds
about 100 s of CPU to a CI run.
At the four crossings the high half runs from 38.97 ns (``ss_fast_passives``) to 47.91 ns
(``ss_hot_3v0``), which the Corner crossings document lists. The threshold follows dvdd, so
at the specification's corners, where the slow capacitor comes with 3.0 V, the two
partly cancel, and only the 3.0 V crossings with fast capacitors run short. The spread of
about ±11 % is set by the capacitor alone, so we centred it between the limits rather than
put tt at 45 ns.

The two modes differ by 0.8 to 0.95 % in heat at every corner and crossing, even at ss_cold,
where their high halves agree within 0.6 ns. That difference comes from the start of the
window, not from where the carrier falls. The heat per one-bit depends on the active time
of the doublet, and carosc's carrier is already high when phi2 rises, while the pin's
carrier rises with phi2 through the select. An ideal pulse in the ``dac_tran`` deck
(``internal = 0``) gave 362.95, 363.37, 363.15, 362.28 and 360.73 fJ at tt for high halves
of 35, 40, 45, 50 and 55 ns, within 0.7 % of one another, while the same pulse started
0.5 ns after phi2 gave 0.7 % more. These were ngspice runs of the deck outside signoff on a
working copy before commit 0339b9c. In runs of the ``carosc`` deck made the same way, the
first carosc, whose select of three NAND gates delayed the pin's carrier more, differed by
1.8 %.

The planted fault ``tests/faults/carosc_ramp_reset_phase.patch`` resets the ramp on p2 in
place of p2b. On a patched copy of commit 0339b9c, ``signoff sim signoff/seiro.toml carosc
--corner tt`` gave a high half of 90 ns (the carrier never falls), an energy ratio of 1.109
and four cut windows, so ``carosc_high_half``, ``carosc_energy_ratio`` and
``carosc_cut_doublets`` all fail.

The model's ``dac_tran`` run now uses carosc's carrier. At tt on commit 0339b9c (``signoff
sim signoff/seiro.toml model --corner tt -j 1``, extracted) it gave ``heat_fj`` of
407.86 fJ, ``sndr_db`` of 85.93 dB and ``settle_ms`` of 0.826 ms, against 404.9 fJ,
85.93 dB and 0.832 ms with the ideal pulse on commit ed89b87. The ``dac_tran`` bench at tt gave 365.44 fJ against 363.14 fJ
(``signoff sim signoff/seiro.toml dac_tran --corner tt``, schematic).

Loop runs A and B carry carosc's carrier. Run A of the ``cpu`` bench at tt cost 3.78 s of
CPU a clock on commit 0339b9c, against 2.99 s on commit ed89b87 with the pin's carrier, 26 %
more, both made side by side on this machine (``signoff sim signoff/seiro.toml cpu --corner
tt``). An earlier pair on a busier machine gave 5.05 s against 3.74 s, 35 % more. The run
had 4979 time points against 4302. Part of the
cost is the trip breakpoints and the extra activity at each trip and reset, and part is
the 28 devices that carosc, its level shifter and the bias output add, which are evaluated
in every iteration, so the runs in pin mode pay that part too. At ss_cold and ff_hot the
``cpu`` bench cost 5.73 and 6.00 s a clock on commit 8435813, made side by side, and neither
run stopped at the trip. In the clean-clone CI run of commit 8f47eb6 the whole loop bench ran
at the three corners with carosc, and runs A and B cost 4.82 and 4.79 s of CPU a clock at
tt, 4.70 and 4.64 s at ss_cold and 4.68 and 4.60 s at ff_hot, against 3.34 to 3.53 s for runs
C and D. No run stopped, at the trip or anywhere else.

OTAs
----

The ``model`` bench runs the ``ota`` deck at every corner in CI, with each OTA loaded by its
own core in the integrating phase, both OTAs and both cores from their extracted layouts.
No row judges these figures. They come from the clean-clone CI run of commit 7817015, read
from the model bench's block runs of the deck. Drawing OTA2 and its core added about 22 fF of the OTA's own wiring
and 68 fF of the core's to each output, where the schematic had estimated 10 fF, so its GBW
fell from 77.0 to 67.6 MHz at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - OTA1 DC gain (dB)
     - 71.7
     - 70.4
     - 71.9
     - ≥ 66
   * - OTA1 GBW with its phi2 load (MHz)
     - 103.8
     - 109.7
     - 100.4
     - ≥ 60
   * - OTA1 slew (V/µs)
     - 44.0
     - 41.4
     - 46.9
     - ≥ 40
   * - OTA1 swing where gain falls 6 dB, per side (V)
     - 0.996
     - 0.948
     - 1.027
     - ≥ 0.8
   * - OTA1 supply current (µA)
     - 438
     - 427
     - 445
     - set by the figure of merit
   * - OTA2 DC gain (dB)
     - 68.0
     - 66.2
     - 68.6
     - ≥ 60
   * - OTA2 GBW (MHz)
     - 67.6
     - 70.7
     - 66.2
     - ≥ 30
   * - OTA2 swing (V)
     - 1.004
     - 0.944
     - 1.050
     - ≥ 0.8
   * - OTA2 supply current (µA)
     - 124
     - 122
     - 125
     - ≤ 150

OTA1 was resized twice for noise margin (Design failures, OTAs). It now runs a 240 µA tail,
90 µA sinks, folding sources at a gm/Id near 5, and two antiparallel 250 fF units across its
outputs, which narrow the bandwidth that sets its held noise. Its slew is back above
40 V/µs with the real core as its load. Its current went from 261 to 438 µA at tt, past the
first plan's 300 µA, because the power budget beyond the specification is set by the
Schreier figure of merit at tt (README, Results). The swing at slow MOS, 85 °C and 3.0 V is
0.821 V and the slew there 40.5 V/µs (Corner crossings document).

Mismatch
--------

Spread over the 20 fixed mismatch seeds, read from the run logs of the clean-clone CI run
of commit c661ecd. The first columns are magnitudes, as the rows judge them; the sigma is
taken with n − 1. The heat DAC is unchanged and gave the same figures as the run of commit
a8bedd7.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Seeds
     - Worst
     - Mean
     - Sigma
   * - cds residual offset, ``offset_mv`` (mV), extracted core
     - tt
     - 20
     - 0.275
     - 0.082
     - 0.076
   * -
     - ss_cold
     - 20
     - 0.253
     - 0.070
     - 0.066
   * -
     - ff_hot
     - 20
     - 0.295
     - 0.096
     - 0.087
   * - heat DAC DNL, ``dnl_lsb`` (LSB), schematic
     - tt
     - 20
     - 0.034
     - 0.014
     - 0.008
   * -
     - ss_cold
     - 20
     - 0.037
     - 0.017
     - 0.008
   * -
     - ff_hot
     - 20
     - 0.033
     - 0.013
     - 0.008
   * - heat DAC idle split, ``idle_mismatch_mv`` (mV), schematic
     - tt
     - 20
     - 5.83
     - 2.03
     - 1.34
   * -
     - ss_cold
     - 20
     - 7.36
     - 2.44
     - 1.80
   * -
     - ff_hot
     - 20
     - 4.81
     - 1.73
     - 1.14

Signed (the drift divided by the gain of the same run), the extracted core's offset has a
mean of −0.013, −0.007 and −0.020 mV and a sigma of 0.112, 0.097 and 0.130 mV at tt, ss_cold
and ff_hot, so what remains is random. With the core drawn before the noise redesign
(four Cst units a side, the CI run of commit a8bedd7) the sigma was 0.086, 0.072 and
0.104 mV. The redrawn core has about 4 fF between each OTA gate and its sampling bottom
plate (4.06 fF on the p side and 4.36 fF on the n side in its extraction), from
neighbouring plates and Metal4 tracks, which may account for part of the rise. That cause
was not isolated. The worst seed stays inside the design target of 0.35 mV. On
the schematic the sigma at tt was 0.079 mV (``signoff sim signoff/seiro.toml cds --corner
tt -j 2`` on commit 660ff59), and with the first drawing of the core 0.163 mV, before its
gate and hold-plate lines were moved.

The comparator bench has no sampled row in ``signoff/seiro.toml``, so ``mismatch/seiro.toml``
adds one (the plan's budget of 10 mV for the standard deviation). It runs the deck as its
own bench with the decision time allowed to fail, because the decision time finds no edge
once the mismatch offset exceeds the bench's ±1 mV steps. The figures come from
``signoff sim mismatch/seiro.toml comparator_mismatch --corner tt -j 6`` on commit f408203
(schematic), which judged the row met with a sigma of 4.18 mV, and the mean was read from
its twenty run logs. The offset is read from a ramp in steps of 0.625 mV. ``make mismatch``
makes the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Seeds
     - Worst
     - Mean
     - Sigma
   * - comparator offset, ``cmp_offset_signed_mv`` (mV)
     - tt
     - 20
     - 8.19
     - −0.63
     - 4.18

Comparator kickback
-------------------

The comparator's clock edges kick the second integrator's outputs, and the loop bench sees
up to 0.2 V at int2's output on every edge. The comparator bench therefore drives two more
comparators from copies of int2 itself, held in phi1 as when the comparator decides, one
at +1 mV and one at −1 mV. Their outputs meet the kickback through int2's own closed-loop
output impedance, and the bench counts wrong decisions over 75 clocks a copy. The figures
come from ``signoff sim crossings/seiro.toml comparator --corner
tt,ss_cold,ff_hot,ff_hot_3v0,ss_hot_3v0,ss_fast_passives,ff_slow_passives -j 2`` on commit
8eaf9a5 (schematic), the run that also gave the comparator's crossings. The next commit
changed only the bench's supply-current measure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - largest move of one int2 output, ``cmp_kickback_mv`` (mV)
     - 226
     - 169
     - 291
   * - largest move of int2's differential output, ``cmp_kickback_diff_mv`` (mV)
     - 9.6
     - 7.9
     - 11.5
   * - wrong decisions at ±1 mV out of 150, ``cmp_decision_errors``
     - 0
     - 0
     - 0
   * - held input, smaller of the two, ``cmp_held_input_mv`` (mV)
     - 1.000
     - 1.000
     - 1.000
   * - decision time at 1 mV from a 1 kΩ source, ``cmp_delay_ns`` (ns)
     - 2.42
     - 2.50
     - 2.38

The kick is mostly common mode, and no decision at ±1 mV went wrong at any of the three
corners. The bench limits its steps to 0.5 ns to keep the run near four minutes. The
decision time and offset moved by 5 ps and not at all against 0.1 ns steps, but the mean
supply current ``cmp_idd_ua`` depends on the step limit (1.8 µA at 0.1 ns, 6.9 µA at
0.5 ns, at tt) and is not given here.

Loop cost
---------

Time-step control, not the device count, sets most of a whole-circuit run's cost. The loop
deck (``benches/loop.sp``, filled in by ``benches/loop.py``) therefore runs with looser
tolerances than the block benches: reltol 3e-4, ``chgtol=1e-13``, ``vntol=3e-5``,
``abstol=3e-10``, gear integration, the KLU solver and a maximum step of 5 ns. In every
clock the deck also places breakpoints at 91.5, 92, 92.5 and 93 ns, where the comparator
decides after phi1 falls, through a source that drives nothing. Without them the decision
took one or two steps of 0.2 to 0.3 ns, Newton now and then diverged there to NaN, and
every shorter retry of that step started again from the NaN until the run stopped with
'timestep too small'. ngspice named node vcm only because it is the deck's first unknown
(Design failures, Whole circuit). In the clean-clone CI runs of commits 0050be6 and a1085df
three runs had stopped at "vcm" (of twelve and of fifteen), and seven of twelve in that of
a4219e3, most of them about 92 ns into a clock. With the breakpoints, on commit 8d88e4e,
all five runs at ff_hot and at ss_cold and runs A, C, D and E at tt finished at the deck's
own options. They cost 6 % of CPU over 40 clocks of run A at ff_hot.

Run B at tt still stopped there, at a step of 0.23 ps just before phi1's edge, which the
breakpoints do not cover, and its rerun at reltol 1e-4 ran at 8.8 s of CPU a clock on that
machine, about seven times the first run's cost. A run that stops is therefore made again
first with the same options and a maximum step of 4 ns, which is tighter and moves every
time point at about the first run's cost, and only after a second stop at reltol 1e-4. The
bench prints a line for each rerun, the options with which each run finished and the
number of reruns (``loop_retries``). The offset, noise and stability benches keep the
default tolerances, because what they measure is as small as what these options move.

The CPU a clock was measured side by side at tt, with the first landing's deck (commit
d2455f5 and its netlists) and this deck on the current netlists with the three drawn
leaves extracted, all started together on one machine:

.. list-table::
   :header-rows: 1

   * - Deck and options
     - Run A, 20 clocks (s of CPU a clock)
     - Against the first deck
   * - first landing's deck, reltol 3e-4
     - 7.45
     - 1
   * - this deck
     - 4.45
     - 0.60
   * - this deck with ``trtol=14``
     - 3.80
     - 0.51
   * - this deck with ``trtol=25``
     - 3.43
     - 0.46

The four ran together as ``signoff sim signoff/seiro.toml cpu --corner tt`` on commit bbac9a1
(with copies for the two trials) and on d2455f5. On the schematic, before the leaves were
drawn, the same pairing had given 0.52 to 0.54 over 20 clocks and 0.48 and 0.52 for runs A
and D over 300 clocks, so the extraction costs about a tenth. The target of half is
therefore not met. Both ``trtol`` settings failed over 300 clocks: at 25 the time step
collapsed in runs A and B, and at 14 run B stopped with 'timestep too small' after clock
180, and its rerun at reltol 1e-4 cost more than the option saved. The target stays in
``signoff/pending`` as ``loop_cpu`` (Design failures, Whole circuit).

With every leaf drawn, the ``cpu`` bench ran side by side on commit 6f06ad2, where all twelve
leaves are extracted, and on commit aba66d6, where three are, both started together on one
machine with the crossings running beside them. Run A, which carries carosc's carrier, cost
2.79 s of CPU a clock over 20 clocks with every leaf extracted against 2.93 s with three,
so the nine newly drawn leaves did not raise the cost, and a clock came out about 5 %
cheaper. We have not traced why. The drawn leaves lost their schematics' estimated wire
loads, and a 20-clock run of one seed is a small sample. Those estimates of the lines between
the leaves were then put back in ``ip/seiro.spice`` and ``ip/int2.spice`` (Design failures,
Layout), and in a second side-by-side pair run A cost 3.90 s of CPU a clock with them on
commit 149bbd8 against 3.52 s without on commit 3d55df2, about a tenth more.

The densities were checked against the ``loop_reference`` bench, which makes the same four
runs at reltol 1e-4 with the default tolerances. Both ran at tt on the schematic
netlists of commit 45ccc7a, before the leaves were drawn. Each count is the ones
over the 256 counted clocks.

.. list-table::
   :header-rows: 1

   * - Run
     - This deck
     - Reference
     - Difference
   * - A
     - 161
     - 161
     - 0
   * - B
     - 191
     - 191
     - 0
   * - C
     - 64
     - 65
     - −1
   * - D
     - 192
     - 192
     - 0

This deck's run C stopped there with 'timestep too small' at 9.3 µs and was made again at
reltol 1e-4, so its count carries the rerun. The reference was made again at tt on commit
bbac9a1 with the drawn leaves extracted, and gave 159, 191, 64 and 192 ones in runs A to D.
On those netlists the ``trtol=14`` trial gave 160 in run A and 64 in run C, and the
``trtol=25`` trial 191 in run D.

CI run time
-----------

A CI run's wall time is set by the loop bench, whose three corners run side by side, and
it scales with the machine's speed. Machines of this project's kind differ about threefold,
so each time is given with the CPU that a clock of loop run C cost at tt in the same run
(run C keeps its carrier static and never stopped). CI must finish within 120 minutes, and
its time scaled to 3.2 s of CPU a clock must stay under 80 minutes.

.. list-table::
   :header-rows: 1

   * - Commit
     - Where
     - Wall time
     - Notes
   * - 99b6b79
     - clean clone, 8 cores
     - 2507 s
     - circuits as at 435e775, with every figure the same; run C at tt 1.97 s of CPU a clock,
       68 minutes scaled to 3.2 s a clock; loop bench 1501, 1516 and 1526 s at tt, ss_cold
       and ff_hot; no run made again
   * - 435e775
     - clean clone, 8 cores
     - 2118 s
     - OTA1's substrate ties the full height of its nmos row, on a machine about twice as fast;
       run C at tt 1.71 s of CPU a clock, 66 minutes scaled to 3.2 s a clock; loop bench 1321,
       1321 and 1316 s at tt, ss_cold and ff_hot; no run made again
   * - bad7eba
     - clean clone, 8 cores
     - 4890 s
     - circuits as at 149bbd8, with every row's worst figure the same, on a slower spell of the
       machine; run C at tt 3.79 s of CPU a clock, 69 minutes scaled to 3.2 s a clock; loop
       bench 3107, 3117 and 3042 s at tt, ss_cold and ff_hot; no run made again
   * - 816d330
     - clean clone, 8 cores
     - 4079 s
     - circuits as at 149bbd8, with every row's worst figure the same; run C at tt 3.23 s of
       CPU a clock, 67 minutes scaled to 3.2 s a clock; loop bench 2541, 2561 and 2541 s at
       tt, ss_cold and ff_hot; no run made again
   * - 149bbd8
     - clean clone, 8 cores
     - 4233 s
     - every leaf extracted and the lines between them estimated at the wrappers; run C at tt
       3.31 s of CPU a clock, 68 minutes scaled to 3.2 s a clock; loop bench 2526, 2556 and
       2556 s at tt, ss_cold and ff_hot; no run made again
   * - 7817015
     - clean clone, 8 cores
     - 4343 s
     - every leaf drawn and extracted; the twelve leaves' configurations four at a time in
       4.7 minutes; run C at tt 3.14 s of CPU a clock, 74 minutes scaled to 3.2 s a clock;
       loop bench 2531, 2501 and 2556 s at tt, ss_cold and ff_hot; runs A, B and D at ss_cold
       made again with a 4 ns maximum step; the flow bench 22 minutes of wall time
   * - f6ff7f4
     - clean clone, 8 cores
     - 4245 s
     - SIGNOFF FAIL: the flow bench passed its 20-minute limit beside the loop, and the two flow
       rows gave no value; run C at tt 3.54 s of CPU a clock, 64 minutes scaled to 3.2 s a
       clock; loop bench about 2830 s at each corner; no run made again
   * - 8f47eb6
     - clean clone, 8 cores
     - 4232 s
     - run C at tt 3.47 s of CPU a clock, 65 minutes scaled to 3.2 s a clock; loop bench about
       2800 s at each corner, set by runs A and B with carosc's carrier at 4.6 to 4.8 s of CPU a
       clock; no run made again; the flow bench 230 s of CPU for the test logic and 476 s for
       the decimator
   * - c661ecd
     - clean clone, 8 cores
     - 4331 s
     - run C at tt 3.54 s of CPU a clock, 65 minutes scaled to 3.2 s a clock; loop bench 2517,
       2647 and 2522 s at tt, ss_cold and ff_hot; run C at ss_cold made again once with a 4 ns
       maximum step
   * - a8bedd7
     - clean clone, 8 cores
     - 1431 s
     - ``make test`` (66 tests) and the three leaves about 2 minutes, the loop bench 800, 705
       and 1005 s at tt, ss_cold and ff_hot, the faults 91 s; run A at ff_hot made again at
       reltol 1e-4
   * - 6f48585
     - clean clone, 8 cores
     - 1622 s
     -
   * - a1085df
     - clean clone, 8 cores
     - 1509 s
     - the flow took 102 s of CPU and 192 s of wall time among the other benches
   * - 120cbe3
     - another machine of the same kind, nothing else running
     - about 92 minutes
     - runs A to D cost 3.1 to 4.2 s of CPU a clock (run C at tt 3.53 s), 84 minutes scaled to
       3.2 s a clock
   * - 46217be
     - clean clone, 8 cores
     - 1185 s
     - before the model and the test logic
   * - 58fe2e1
     - landing
     - 1080 s
     - the same work as 46217be
   * - f70e8d5
     - landing
     - 4165 s
     - seven of twelve loop runs stopped and were made again at reltol 1e-4

``signoff run`` runs only the benches that a row names. The ``cpu``, ``loop_reference``,
``dac_tran``, ``bias``, ``comparator`` and ``levels`` benches print figures that no row
judges, so CI leaves them out, and ``swdrv`` runs only once, at ff_hot with 3.0 V, for the
row ``swdrv_test_step_fast_low_supply`` that the corner crossings added. They are listed in
``signoff/pending`` under ``block_benches``. The ``ota`` and ``dac_tran`` decks run in CI
inside the ``model`` bench, at the model's own settings.
