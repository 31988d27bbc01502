Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Entries marked
"by analysis" were found on paper and not simulated.

Heat DAC
--------

Split of disabled cells (by analysis)
   Cause: a cell whose word bit is low was to stay split between the loads. With both
   steering gates at the supply, such a pair conducts from the high load into the low one
   once the loads differ by more than a threshold (0.75 V apart at word 7).
   Fix: a low bit opens a series word switch and its cells stop. The idle level moves with
   the word, and the coupling capacitor blocks that step.

Idle level off the active mean by 2 to 4 mV, INL 0.04 LSB
   Cause: the node above the unit cells moves by 0.3 V between the idle and active states,
   and cells with L = 4 µm let their current follow it.
   Fix: unit cells at W = 4 µm, L = 8 µm. The idle error fell to 0.6 to 1.9 mV and the INL
   halved.

Idle mismatch of 11 to 14 mV on some seeds
   Cause: threshold mismatch between the two steering switches sets the idle split, and
   they were 1 µm long.
   Fix: steering switches at L = 2 µm (40 µm² each). The worst of 20 seeds is 5.8 mV at tt
   and 7.4 mV at ss_cold.

Charge per one-bit counted over a run of ones
   Cause: the pixel node takes about 1 µs to recover, so earlier bits' charge was counted
   against later ones in ``dac_tran``.
   Fix: the bench measures the first one-bit from rest (pattern 1 0 1).

A shorted heat pin read as a perfect zero charge
   Cause: with no swing, zero charge looks like a pass in ``dac_tran``.
   Fix: the bench prints its figures only when the energy per one-bit exceeds 10 fJ.

Words 1 and 2 refused by the dead-pin check (bench)
   Cause: the 10 fJ floor of ``dac_tran`` was set for the full word, and words 1 and 2 give
   about 2 and 7 fJ, so the sweep for the datasheet's heat range stopped there.
   Fix: the floor scales with the word squared, 10 fJ at word 15 and 0.04 fJ at word 1.

On-chip carrier
---------------

High half of 53 ns at tt with the threshold at dvdd/2
   Cause: the first sizing of carosc's threshold inverter (PMOS 1.5 µm against NMOS 0.5 µm,
   both 1 µm long) tripped at 1.64 V, and the ramp node carries about 30 fF of devices and
   wiring beside its 125 fF unit. The high half came out at 53 ns at tt and from 43.7 to
   53.9 ns over the corners and crossings, in ngspice runs of the cell on the bias block
   made outside signoff with each corner's kit sections.
   Fix: the PMOS at 1.1 µm. The threshold follows dvdd, so only the slow and fast
   capacitors at 3.0 V set the spread, which is about ±11 % whatever the threshold. We
   centred that spread rather than tt alone. The high half is now 47.27 ns at tt and 38.97
   to 47.91 ns over the corners and crossings (verification document, On-chip carrier).

Every bias output 4 % low after the pg leg was halved
   Cause: the pg leg was first cut to 5 µA by a 2 µm wide copy of the 4 µm input diode. The
   narrow device carried 4.2 % less than half, so the ``bias`` bench read 9.58 µA at every
   10 µA output and 4.83 µA for carosc at tt, against 10.04 µA before the change.
   Fix: the input diode is two 4 µm units and the pg leg one. The outputs read 9.985 µA and
   5.03 µA at tt.

Loop run A stopped at carosc's trip
   Cause: with only the ramp moving, the run took 5 ns steps along it and then stepped into
   the trip, where the inverters, the select, the switch drivers and the heat DAC all
   switch at once. Newton diverged there, and the 20-clock run A of the ``cpu`` bench at tt
   stopped with 'timestep too small' at node vcm 146.3 to 146.5 ns into a clock in every
   attempt (2.94 µs, then 2.15 µs with a 4 ns maximum step and 3.95 µs at reltol 1e-4). A
   copy without the feedback device on the ramp stopped the same way at 2.55 µs. The pin's
   carrier never stopped there, because its source puts breakpoints at its edges.
   Fix: the loop deck puts breakpoints every 2 ns from 138 to 154 ns of each clock, the
   same cure as at the comparator's decision. Runs with breakpoints every 0.5 ns, or with a
   2 ns maximum step and no breakpoints, also finished, with a quarter more time points or
   4 % more CPU. All of these were single 20-clock runs at tt, so none of them shows that
   the stop is gone at the other corners or over 300 clocks.

Loop run A with carosc cost 44 % more CPU
   Cause: the first carosc had 33 devices, with its own phi2 buffers, a select of three
   NAND gates and a feedback device that pulled the ramp to dvdd after the trip. With it
   and the trip breakpoints, the ``cpu`` bench's run A cost 6.10 s of CPU a clock at tt
   against 4.24 s with the pin's carrier, made side by side. Without the feedback device
   the run took 27 % more Newton iterations than with the pin's carrier, and each iteration
   21 % more matrix load time, because every device is evaluated in every iteration, also
   in the runs that hold carosc in pin mode.
   Fix: carosc takes p2 and p2b from the switch drivers, selects with two pass gates and
   has no feedback device, 20 devices in all. Run A now costs 3.78 s a clock against 2.99 s,
   26 % more (commit 0339b9c, side by side), which is still well above the tenth that was
   planned for it.

A cut window looked whole (bench, by analysis)
   Cause: with the 45 ns bench carrier on the pin of the copy whose mode moves, both modes
   fall within a nanosecond of each other at tt, so a mode change inside a window would
   give a whole-looking carrier and ``cut_doublets`` could not see it.
   Fix: that copy's pin carries a 25 ns carrier, and the mode moves 35 ns into the window,
   where the two modes differ. A copy of the first carosc without its latch then gave
   ``cut_doublets = 2`` at tt.

OTAs and common-mode feedback
-----------------------------

Slow falling slew of OTA1, 40 V/µs at tt
   Cause: the 50 µA NMOS sinks, below half the tail current, limited the falling edge.
   Fix: 60 µA sinks and 120 µA folding sources, with the bias branches at 5 µA to stay
   under 300 µA.

Phase margin of the second integrator in phi1, 62 to 64°
   Cause: with a feedback factor near 1 the loop crosses 0 dB near 200 MHz, close to the
   folding pole of the L = 0.8 µm PMOS cascodes.
   Fix: OTA2 cascodes at W = 20 µm, L = 0.5 µm. Phase margin is 74°, and the DC gain at
   ss_cold fell from 74.3 dB to 70.5 dB.

Output common mode 25 mV low in phi1
   Cause: the 2 µm PMOS of the CMFB switch to cmc, which sits near 2.46 V, dumped about 4 fC
   into cmc at the end of p2.
   Fix: 0.5 µm PMOS on the cmc and vbcm switches and equal NMOS and PMOS on the top-plate
   switches. The error is now about −3 mV in the block test.

Loop gain at cmc never crossed 0 dB (bench)
   Cause: cmc carries about 300 fF of PMOS gates, which is no high impedance beside the
   CMFB's 250 fF, so a voltage injection alone is not valid there.
   Fix: the stability bench injects a voltage and a current at the same break and combines
   them, 1/(1+T) = 1/(1+Tv) + 1/(1+Ti).

OTA swing of 0.75 to 0.77 V per side at 85 °C and 3.0 V
   Cause: the cascode biases came from narrow, long diodes at 5 µA (``mb5`` 2/2,
   ``mb7`` 0.5/2) running at 0.5 to 0.7 V of overdrive. That overdrive rises by about
   0.2 V from −40 °C to 85 °C with the falling mobility, while the cascodes run near 0.17 V
   and follow their threshold. Hot, the sinks sat at 0.39 V and the folding sources at
   0.31 V, about 0.1 V more than they need, and both rails lost that much swing.
   Fix: ``mb5`` at 3/2 and ``mb7`` at 0.6/2 in both OTAs. The swing is at least 0.81 V at
   every crossing, and OTA1 keeps 68.1 dB and 41.2 V/µs at ss_cold, where the sinks now sit
   at the edge of saturation.

OTA1 slew under its 40 V/µs budget with its real load
   Cause: the OTA bench first loaded OTA1 with ideal capacitors standing for its phi2
   network, and read 41.2 V/µs at ss_cold (commit 6c6565d). With its own extracted core in
   the integrating phase as the load, OTA1 slews at 37.8, 34.5 and 41.3 V/µs at tt, ss_cold
   and ff_hot (the ``ota`` deck inside the ``model`` bench, commit 228269c). The 40 V/µs
   figure came from the settling budget, in which slewing takes 14 of phi2's 90 ns.
   Fix: the tail runs at 150 µA and each sink at 75 µA, half the tail, so that both edges
   slew alike. OTA1 then slews at 45.0, 41.0 and 49.5 V/µs at tt, ss_cold and ff_hot and
   draws 319 µA at tt (``signoff sim signoff/seiro.toml ota --corner tt,ss_cold,ff_hot -j 2``
   on commit 59b7b51, OTA1 extracted).

OTA1 noise term of 14.0 µV at ff_hot, over its 10.5 µV target
   Cause: the OTA term is OTA1's own noise held on Ci, roughly kT/(βC) times the OTA's
   excess noise factor. In the OTA of commit 120cbe3 the folding sources gave 46% of it at
   ff_hot, the input pair 30% and the sinks 21% (the noise bench's raw file, extracted). The
   folding sources and sinks can run at a lower gm/Id only as far as the headroom at 85 °C
   and 3.0 V allows, and a wider input pair loads Cst with its gate, which lowers β. With
   the new folding sources and input devices 40, 56 and 80 µm wide the term read 14.9,
   14.7 and 14.6 µV at ff_hot (schematic, hand runs of the noise deck).
   Fix: folding sources at 90/1 near 0.3 V of overdrive (gm/Id 5 against 7), sinks from a
   3/2 unit near 0.38 V, the tail at 150 µA and the sinks at 75 µA for the slew.
   ``signoff sim signoff/seiro.toml noise --corner tt,ss_cold,ff_hot -j 2`` on commit
   59b7b51 (extracted) gives 11.8, 9.6 and 14.0 µV against 12.9, 10.4 and 15.3 µV. The
   folding sources now give 38%, the input pair 36% and the sinks 21%. The target at
   ff_hot is missed by 3.5 µV.

OTA1 noise term of 13.1 µV at ff_hot with capacitors across its outputs
   Cause: with the excess factor near 2.7, what is left is the capacitance that sets the
   noise bandwidth. Two antiparallel 62.5 fF ``cap_cmim`` units across the outputs
   (125 fF), with the tail at 180 µA and the sinks at 90 µA to keep the slew, gave 11.0, 9.0
   and 13.1 µV at tt, ss_cold and ff_hot, and 40.1 V/µs, 66.4 dB and 368 µA at ss_cold
   (``signoff sim signoff/seiro.toml noise`` and ``ota``, one corner a run, extracted, on a
   copy of commit df081a1 with the change, which was not committed).
   Fix: not kept. The 0.9 µV at ff_hot cost about 55 µA and left 0.4 dB of gain margin at
   ss_cold, and the macro's power would rise faster than the lower noise lifts the SNDR.

OTA1 noise term of 13.4 µV at ff_hot with the tail at four times the sink current (schematic)
   Cause: the folding current is the sink current plus half the tail, so a larger tail
   raises the input pair's gm against that of the folding sources and sinks. A 300 µA
   tail with 75 µA sinks, 120/0.5 input devices and 135/1 folding sources took the term at
   ff_hot from 14.3 to 13.4 µV, at 458 µA and with an open-loop phase margin of 68° at
   ss_cold (hand runs of the noise and ota decks with OTA1's schematic in place of its
   extraction, not through signoff). On the old OTA the two agreed within 2%.
   Fix: not kept, far over the current budget. No sizing inside about 400 µA came near
   10.5 µV at ff_hot, so the best figure stays 14.0 µV (commit 59b7b51, 319 µA at tt).

Input noise of 21.6 µV at ff_hot once Cst was 1 pF
   Cause: with the core's Cst at 1 pF and OTA1 of commit 59b7b51 the total was 18.54 µV at tt
   and 21.60 µV at ff_hot, of which OTA1 gave 10.27 and 12.14 µV (``signoff sim
   signoff/seiro.toml noise``, commit 647fc99, extracted). At ff_hot the folding sources gave 38%
   of OTA1's term, the input pair 36% and the sinks 21%, and half of the held noise lay above
   40 MHz. The held noise goes as F/(βC), with F near 2.8, so the
   input pair's gm helps only through F and the load capacitance through C.
   Tried, with OTA1's schematic in place of its extraction in copies of the noise and ``ota``
   decks of that run (not through signoff; the schematic read 12.39 µV at ff_hot where the
   extraction reads 12.14 µV):

   - the pair at 90/0.5 and 120/0.5 with the same 150 µA tail gave 12.29 and 12.36 µV at
     ff_hot, since its gm/Id rises little and its gate loads Cst;
   - a 225 µA and a 300 µA tail with the sinks kept at 75 µA and the folding sources widened
     to the same overdrive gave 11.75 and 11.52 µV at 394 and 469 µA;
   - 125 fF across the outputs with the sinks at 90 µA gave 11.70 µV at 378 µA, and 10.57 µV
     with 250 fF, a 300 µA tail and 100 µA sinks at 517 µA;
   - with the sinks at 75 µA and a 240 µA tail, 250 fF gave 10.18 µV at 409 µA and 41.1 V/µs at
     ss_cold, and 375 fF with a 300 µA tail gave 9.50 µV but only 37.4 V/µs at ss_cold.

   A larger tail is therefore worth more once the sinks stay at the current that the slew
   needs, and capacitance across the outputs costs current only through the slew.
   Fix: a 240 µA tail with a 90/0.5 pair, 90 µA sinks, folding sources at 126/1 (210 µA, the
   replica's W/I), and two antiparallel 250 fF ``cap_cmim`` units across the outputs
   (500 fF). OTA1 draws 438 µA at tt, 119 µA more than before. By that current alone the
   macro comes to about 2.5 mW at tt (the loop bench was not run), inside the 3.38 mW that
   the figure of merit allows at the model's 85.93 dB. ``signoff sim signoff/seiro.toml
   noise ota stability --corner tt,ss_cold,ff_hot -j 2`` on commit 5660959 (OTA1, int1_core
   and cmfb extracted) gives:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - ``noise_ota_uv``
        - 7.85
        - 6.46
        - 9.31
      * - ``input_noise_uv``
        - 17.31
        - 14.43
        - 20.15
      * - ``ota1_slew_v_us``
        - 44.0
        - 41.4
        - 46.9
      * - ``ota1_gain_db``
        - 71.7
        - 70.4
        - 71.9
      * - ``ota1_gbw_mhz``
        - 104
        - 110
        - 100
      * - ``ota1_swing_v``
        - 0.996
        - 0.948
        - 1.027
      * - ``ota1_current_ua``
        - 438
        - 427
        - 445
      * - ``int1_pm_deg``
        - 80.5
        - 77.6
        - 82.8
      * - ``int1_cm_pm_deg``
        - 84.8
        - 86.3
        - 84.8

   The model bench (``signoff sim signoff/seiro.toml model``, one corner a run, same commit)
   gives 85.93 dB at tt and 84.52 dB at ff_hot, against 85.53 and 84.14 dB before. The 86 dB
   stretch row at tt is still missed by 0.07 dB. The worst of 20 offset seeds at ff_hot is
   0.295 mV (``signoff sim signoff/seiro.toml cds --corner ff_hot --samples 20 -j 2``, same
   commit, extracted), against 0.279 mV before.

Operating points of the OTA bench fell back to transients at ss_cold (bench)
   Cause: a common-mode fixture with a gain of 100.
   Fix: a tanh-limited fixture with a gain of 10 through 1 GΩ.

Open-loop phase margin of 33° for OTA2 (bench)
   Cause: Ci2 returned to the driven gate fed forward and put a right-half-plane zero
   near the GBW.
   Fix: Ci and Cst return to a grounded copy of the summing node in the open-loop bench.

First decision at +1 mV wrong with OTA2 extracted
   Cause: the ``comparator`` bench at tt gave one wrong decision out of 150 once ``int2_core``
   and ``ota2`` were drawn, against none on the schematic
   (``signoff sim signoff/seiro.toml comparator --corner tt`` on commits aba66d6 and
   516aafa). It was the first decision of the +1 mV copy, which starts from the balanced
   latch of the operating point. The clock edge moved that copy's held input from 1.00 mV
   to 0.44 mV within 1 ns, against 0.98 mV on the schematic, and the nominal offset is
   0.56 mV. With ``ota2`` alone extracted the decision still went wrong, and with
   ``int2_core`` alone extracted it did not. In an AC run of the held integrator, equal
   currents into both outputs gave 1.4 % of their common-mode swing as a differential one
   at 250 MHz with ``ota2`` extracted, against 0.4 % on its schematic, and 0.4 % again
   once every extracted capacitance of ``ota2`` was made equal to its partner's. The
   first drawing placed each pair A B B A, so the A halves had both row ends and their
   gate drops had other neighbours than B's, and the lines of each pair lay beside other
   nets on one side only. Other bus orders and equal line spans alone gave 1.3 to 1.4 %.
   Fix: each pair is placed A B A B with its second two halves mirrored, so that the
   group mirrors itself with the sides exchanged, and every paired line runs between two
   vss lines over the same span as its partner. The conversion fell to 0.8 %, the held
   input after the first edge is 0.69 mV, and the bench gave no wrong decision at tt
   (commit da7b9fc). ``ota2`` grew from 5,074 to 6,770 µm² for the vss lines. Where the
   rest of the conversion comes from was not found. The drops of each pair still reach
   lines at different heights, so they differ in length.

Comparator
----------

Decisions stuck at the previous result for ±1 mV inputs
   Cause: the SR latch's set and reset inputs drove the top NMOS of each NAND stack, so the
   StrongARM outputs saw a load that depended on y.
   Fix: set and reset drive the bottom NMOS of each stack.

Bias of 1 to 2 mV towards flipping y
   Cause: one NAND PMOS input was saturated and the other linear, depending on y.
   Fix: minimum-width NAND PMOS and a 1 µm by 1 µm tail, so the pair integrates longer.
   About 0.5 to 1 mV remains at ff_hot.

Offset of 19 mV on one seed
   Cause: a 4 µm by 0.5 µm input pair and 0.45 µm latch devices.
   Fix: an 8 µm by 1 µm pair and 1 µm latch devices. The offset RMS over eight seeds is
   about 4.5 mV.

First integrator
----------------

Residual offset of 0.45 to 0.49 mV after correlated double sampling
   Cause: channel charge mismatch of the switches that close the integrating island. A
   switch's threshold mismatch moves its channel charge, and most of that charge is
   integrated every clock. Single threshold shifts of 10 mV on the nominal core gave these
   moves of the offset at tt: gate hold (xshp_g) 0.039 mV on its NMOS and 0.078 mV on its
   PMOS, summing switch to Ci (xsjp_s) 0.062 and 0.138 mV, summing-node reset (xsjp_cm)
   0.038 and 0.058 mV. Weighted by the kit's threshold mismatch, the three pairs give about
   0.11 mV rms of the 0.16 mV spread of the 20 seeds, and the wide PMOS halves carried much
   of it while adding little conductance near vcm. The OTA's own mismatch moved the worst
   seed by 0.05 mV, and opening the gate hold or the reset 1 ns before the other moved it by
   10 to 17%. By analysis Cst does not enter, because the OTA returns its gate to the same
   voltage in phi2, so a charge left on the gate ends on Ci whatever Cst is.
   The worst seed was 0.451 mV at ff_hot before the integrators were split into cores, and
   0.493 mV at tt after it.
   Fix: minimum gate-hold and reset switches (NMOS and PMOS 0.5 um by 0.45 um) and summing
   switches with a 2 um NMOS and a 0.5 um PMOS, with the capacitors unchanged. The worst of
   20 seeds is now 0.239 mV at tt, 0.192 mV at ss_cold and 0.291 mV at ff_hot, and the
   spread at tt fell to 0.079 mV. The gate hold and reset now have 6.5 to 7 kohm, so the
   stability bench, still built of ideal parts then, modelled them with 7 kohm in place of
   2 kohm, and the first integrator's
   phase margin in phi1 fell from 92.6 deg to between 71.7 and 73.7 deg.

Residual offset over the limit once the core was extracted
   Cause: wire coupling of 10 fF from each OTA gate (gp, gn) to its own hold plate (hp,
   hn), which the schematic did not have. The gate-hold switch's two Metal2 drops ran side
   by side for about 40 µm from the switch rows up to their bus lines. The hold plate steps
   to vcm at every phi2 while the gate floats at the OTA's own offset, so the coupling
   carried about Cgh / Cs = 2 % of the OTA's random offset into the integrator every clock.
   With int1_core, ota1 and cmfb extracted the offsets of the 20 seeds spread twice as
   wide as on the schematic (sigma of the signed offset 0.163 mV at tt, against 0.079 mV),
   and seed 2 gave 0.447 mV at tt and 0.543 mV at ff_hot, with the nominal offset at
   0.003 mV. A summing switch with a 1 µm NMOS, drawn and extracted, left seed 2 at
   0.555 mV at ff_hot, so that switch did not set it.
   Found by bench, on copies of the extracted tt netlists of the 20 seeds with chosen wire
   capacitances deleted, run by a script outside the project:
   with every wire capacitance of the core removed the drift's sigma fell from 84 to
   24 µV a clock, with only those on gp and gn removed to 30, with only gp–hp and gn–hn
   removed to 29, while the kit's pre_layout parameter set back to 1 on every device left
   it at 88. What remains of the coupling (3.1 fF on the p side, 2.3 fF on the n side,
   where the gate line sits one line nearer the switches) still carries about 0.6 % of the
   OTA's offset.
   Fix: the gate and hold-plate bus lines sit last, nearest the switch rows, so the two
   drops run together for a few microns only. gp–hp fell to 3.1 fF and gn–hn to 2.3 fF,
   and the worst of the 20 seeds on the extracted core went to 0.220 mV at tt,
   0.180 mV at ss_cold and 0.279 mV at ff_hot (``signoff sim signoff/seiro.toml cds
   --samples 20`` at each corner), inside the design target of 0.35 mV.

Storage noise of 16.8 uV at ff_hot, extracted
   Cause: Cst was 500 fF and the noise bench counted 283 to 285 fF at the summing node besides Cs,
   Cwp and Cst (``noise_summing_parasitic_ff``), which put the storage term at 14.2, 11.6 and
   16.8 uV at tt, ss_cold and ff_hot. The bench drives the p-side gate through ``vsig``, so the
   figure also holds the core's wiring on the gate nets, weighted by 1 + Csum/Cst, about 2.5 with
   Cst at 500 fF. On copies of the extracted tt netlist of ``signoff sim signoff/seiro.toml noise
   --corner tt`` on commit 120cbe3, with chosen wire capacitances deleted by a script outside the
   project, the figure fell from 283 fF to 171 fF without the core's wiring on jp and jn, to 154 fF
   without it on gp and gn, and to 215 fF without it on sp and sn. Every track of these nets ran
   from the array to a single bus line and every switch drop met that line from 40 um below.
   Fix: Cst is 1 pF, eight units a side, with its top plate on the summing node so that Cs, Cwp and
   Cst share runs of TopMetal1, and the summing, integrating and gate nets leave the array on short
   split lines (Layout, below). The bench now counts 142 fF, and the storage term is 8.71, 7.20 and
   10.22 uV at tt, ss_cold and ff_hot (``signoff sim signoff/seiro.toml noise --corner
   ff_hot,tt,ss_cold`` on commit 8776eaf, extracted). The summing-node reset now sees about 1.7 pF,
   so its time constant is near 12 ns, seven of them in phi1. We kept it minimum because its channel
   charge mismatch lands on the summing node.

Whole circuit
-------------

Operating point failed on 3 of 20 offset seeds
   Cause: the ``cds`` bench started from a DC operating point of a circuit whose summing,
   gate and CMFB nodes have no DC path, and ngspice's fallback stopped with 'timestep too
   small'.
   Fix: the bench ramps supplies, references and bias from 0 V over 1 µs from all nodes at
   0 V, as the loop bench does. All 20 seeds then ran at each corner.

'timestep too small' in two of four loop runs at reltol 1e-3
   Cause: numerical, just after phi1 falls, while the comparator regenerates and the phi1
   switches open. Trapezoidal integration passed the same instant but its bitstream left
   the gear results after 36 clocks.
   Fix: gear at reltol 3e-4, with one automatic rerun at 1e-4 for a run that still stops.

Start-up never settled when measured on the raw waveforms
   Cause: the comparator and the phase edges kick the second integrator's output common
   mode by up to 0.2 V for a few ns in every clock.
   Fix: the common modes are taken at the end of each phase, where the next stage samples
   them. The loop bench prints the edge peaks of both integrators apart from their
   settled swing.

Time step collapse in the loop runs at ``chgtol=3e-13``
   Cause: a 20-clock run A at ``chgtol=3e-13`` took a fifth less CPU than at 1e-13, but in
   300-clock runs the time step collapsed in run D at 3.9 µs and in run A after clock 140,
   where the runs crawled with growing memory and then stopped with 'timestep too small'
   at node vcm.
   Fix: the loop deck keeps ``chgtol=1e-13`` and loosens ``vntol`` to 3e-5 and ``abstol``
   to 3e-10 instead, which took another sixth off run D's CPU a clock.

Loop CPU a clock above half of the first deck once the core was extracted
   Cause: the three drawn leaves' extraction adds about 12 % to a loop clock. Side by side
   at tt, 20 clocks of run A cost 4.45 s a clock against 7.45 s for the first landing's
   deck, 0.60 of it, where the schematic had given 0.52 to 0.54.
   Tried: ``trtol=25`` gave 0.46 over 20 clocks, but in the 300-clock runs the time step
   collapsed in runs A and B (the two with the carrier) after clock 40 and 200, where they
   crawled with memory growing past 1 GB, and run C stopped with 'timestep too small' at
   vcm at 1.31 µs. ``trtol=14`` gave 0.51 over 20 clocks, and over 300 clocks runs A and C
   took 3.63 and 2.98 s a clock, but run B stopped with 'timestep too small' after clock
   180 and its rerun at reltol 1e-4 cost more than the option saved.
   Not fixed: the deck keeps ``reltol=3e-4 chgtol=1e-13 vntol=3e-5 abstol=3e-10`` with KLU,
   and the target of half the first deck's CPU a clock stays open in ``signoff/pending``
   as ``loop_cpu``.

A stopped loop run started again from zero inside the same ngspice process
   Cause: the loop deck pauses at every 20 clocks and resumes, and a resume after a run that
   stopped with 'timestep too small' starts the transient again from time zero. The run then
   failed at the same point once for every remaining pause before ngspice exited and the
   bench made it again at reltol 1e-4. In the CI run of commit a4219e3 this kept runs A, B
   and C at tt going for most of an hour. Seven of the twelve runs stopped in that CI run
   (runs A, B and C at tt, A and B at ss_cold, C and D at ff_hot), each about 92 ns into a
   clock, just after phi1 falls, with the trouble at node vcm. The loop deck's looser
   tolerances make these stops common, and each rerun at reltol 1e-4 costs about 45
   minutes, which is what brings CI near its budget.
   Fix: the control loop ends as soon as a pause finds the run short of its mark, so the
   bench's own rerun starts at once. A 12-clock run C that stops at 1.31 µs was checked to
   be made again directly, and a 50-clock run D to pause twice and reach its end.

Loop runs stopped at "vcm" during the comparator's decision
   Cause: numerical, in the comparator and the switch drivers, not at vcm. A copy of run A
   at ff_hot that saved every node (the deck of commit 120cbe3 without its ``.save`` lines)
   stopped with 'timestep too small' at 44.8923 µs, clock 224 and 92.3 ns into it, exactly
   where the bench's own run stopped. In its last accepted step, 0.29 ns long, ``y`` rose
   from 0.84 to 1.48 V and ``yb`` fell from 3.58 to 3.21 V, and the inner nodes of the
   switch drivers' NAND stacks that ``y`` gates (``nrp``, ``nh1``, ``nd1``) and the latch's
   ``ny`` each moved by 0.5 to 0.6 V, while vcm sat at 1.79999934 V. In every clock from 200
   to 224 where ``y`` changed, it moved by 0.49 to 1.28 V in one step of 0.19 to 0.30 ns.
   The same copy without the 1 nF capacitors on vcm and the references stopped in 13 s of
   CPU, at 0.693194 µs with ``y`` rising through mid-rail as well, and served for the
   checks. With ``set ngdebug`` each of the ten shorter retries of the failed step printed
   "node vcm is nan", and ``show all`` after the stop gave NaN in every device, so Newton
   had diverged to NaN once and every retry restarted from it. Sparse in place of KLU,
   ``itl4=40`` and the bench pixel's B sources clamped all stopped at the same instant. With
   the comparator and switch drivers placed first in ``seiro``, it stopped at the same
   instant "with node xdut.xcmp.tail": ngspice names the first unknown in its node order
   that failed, and in the loop deck that is vcm, after the four supplies and vcm's own
   source. A 10-clock run D at ``trtol=3`` stopped the same way at 0.892474 µs, so a
   tighter ``trtol`` alone did not help. We did not find which device's evaluation first
   gave NaN.
   Fix: the loop deck places breakpoints at 91.5, 92, 92.5 and 93 ns of every clock through
   a source that drives nothing, so ngspice takes short steps through the decision. The
   two quick cases then ran to their ends (20 and 10 clocks). The supplies, references,
   clocks and options are unchanged. Over 40 clocks of run A at ff_hot, side by side, the
   breakpoints cost 6 % of CPU (177 s against 167 s). On commit 8d88e4e,
   ``signoff sim signoff/seiro.toml loop --corner ff_hot`` finished all five runs at the
   deck's own options, and so did the same run at ss_cold. At tt runs A, C, D and E
   finished (run B is the next entry).

Run B at tt stopped at the phi1 breakpoint of clock 32
   Cause: numerical, at a quiet instant. With the decision breakpoints of commit 8d88e4e,
   ``signoff sim signoff/seiro.toml loop --corner tt`` finished runs A, C, D and E at the
   deck's own options, but run B stopped with 'timestep too small' at exactly 6.4 µs,
   "trouble with node vcm". A copy that saved every node stopped at the same instant. Its
   last accepted step was 2.1 ns long and ended 0.23 ps before the breakpoint of phi1's
   rising edge, so the next step was a sliver of 0.23 ps. Nothing moved faster than 23 mV
   in that step, and ``set ngdebug`` again gave "node vcm is nan" on every retry. The
   bench's rerun at reltol 1e-4 ran at 8.8 s of CPU a clock and was stopped by hand after
   40 clocks, so run B has no figures at tt.
   Fix, in part: the decision breakpoints do not cover a Newton divergence at a sliver step.
   The stop repeats exactly only for the same time points, so a run that stops is now made
   again first with the same options and a maximum step of 4 ns in place of 5 ns, at about
   the first run's cost, and only after a second stop at reltol 1e-4. The chain was checked
   on a 1-clock run C with both stops planted by a script outside the project (two reruns,
   ``loop_retries = 2``). How often the 4 ns rerun itself stops is not known yet.

Run C at ss_cold stopped in the CI run of commit c661ecd
   Cause: not found. With the decision breakpoints, run C at ss_cold (carrier static) stopped
   with 'timestep too small' at 17.5142 µs, clock 87 and 114 ns into it, during phi2 and
   away from the decision, with a last step of 6.25e-21 s and ngspice again naming vcm. The
   other 14 runs of that CI run finished at the deck's own options.
   Fix, in part: the bench made the run again at its own options with a 4 ns maximum step,
   and that rerun finished with the ideal 64 ones, so the stop cost about one run's CPU in
   place of the seven that a rerun at reltol 1e-4 costs. The stop itself is not mended, and
   it stands in ``signoff/pending``. A 92-clock run C made alone afterwards from the CI run's
   ss_cold netlists (``python3 benches/loop.py --runs c --clocks 92`` with the deck's own
   options and no rerun) stopped at exactly 17.5142 µs again, so the stop is repeatable and
   does not depend on the run's length or on the load of the machine.
   Tried: an 18 µs copy of that deck stopped at 17.5142 µs in 7 minutes, and ``set ngdebug``
   again gave "node vcm is nan" on every retry. Its last accepted step was 2.81 ns long, with
   OTA1 slewing (``o1p`` falling 35 mV a ns) and nothing else moving. With ``itl4=40`` the run
   took exactly the same 16,985 time points, so no earlier step had needed more than ten
   Newton iterations, and the first attempt of the failing step still went to NaN. More
   iterations therefore do not help: the divergence comes within one attempt. The same copy
   without its pauses ran past 18 µs, and so did one with Sparse in place of KLU, but their
   time points left the stopping run's at 4.0 µs (the first resume) and at 0.71 µs (round-off
   of the other solver), so neither shows a fix. The deck's note that a resume keeps every
   time point was wrong and has been corrected. In the clean-clone CI run of commit 8f47eb6,
   with carosc in the circuit and so with other time points, all 15 runs finished at the
   deck's own options. The cause is not found, so the stop stays open in
   ``signoff/pending``.

Loop runs at ss_cold stop again once every leaf is extracted
   Cause: not found. In the clean-clone CI run of commit 7817015, the first with every leaf
   drawn, runs A and B at ss_cold stopped with 'timestep too small' at 0.917 µs, while the
   supplies still ramp, and run D at 11.11 µs, both about 115 ns into a clock and ngspice
   naming vcm as before. Runs at tt and ff_hot needed no rerun. A 20-clock run A at ss_cold
   on the same commit (``signoff sim signoff/seiro.toml cpu --corner ss_cold``) stopped at
   the same 0.917 µs. A copy of its deck that saved every node and ran without pauses to
   0.92 µs did not stop, so, as with the stop above, the saved waveforms cannot show it.
   Fix, in part: each run was made again with a 4 ns maximum step and finished, and every
   row was met. In the next clean-clone CI run, of commit 149bbd8, where the lines between
   the leaves carry their estimates again (Layout, below), all 15 runs finished with no
   rerun. As before, that only moved the time points, so the stop stays open in
   ``signoff/pending``.

Benches
-------

``let a = b > c`` in an ngspice control block
   Cause: ``>`` is output redirection there, so the comparison silently wrote a file.
   Fix: comparisons use ``gt`` and ``lt``.

Transient time step of the offset bench
   Cause: a transient step argument of 0.5 ns also caps the largest step at 0.5 ns in
   ngspice, so the 61-clock ``cds`` run took 2 minutes.
   Fix: a 5 ns step argument. The run takes 69 s and its offset moved from 0.115 mV to
   0.121 mV at tt.

CPU time of the whole circuit
   Cause: at reltol 1e-4 a 20-clock loop run took 8.8 s of CPU a clock at tt, which puts a
   313-clock run near 46 minutes.
   Fix: the loop decks run at reltol 3e-4 (see the entry on 'timestep too small' above),
   and the start-up allowance before the 32 settling clocks fell from 25 clocks to 12,
   since start-up takes 8 clocks at tt. A run is now 300 clocks.

Loop bench stopped by its own time limit at ss_cold
   Cause: ``minutes = 30`` was set before the run at ss_cold had been timed, with four
   runs of the loop and twenty offset seeds sharing the cores.
   Fix: ``minutes = 90``, from the measured CPU a clock and the number of runs that share
   the cores in CI.

Test step errors in ``swdrv`` at fast MOS, 85 °C and 3.0 V (bench)
   Cause: the operating point left the test step latch high, because phi1 starts low, and
   the bench counted the first phi1 writing it low as two wrong edges. The latch powers up
   in either state on chip as well, and the first phi1 defines it.
   Fix: the bench checks that the retimed step is low at the end of the first phi1 and
   counts its edges from there. The crossing then shows no error.

``make loop`` silent for 16 minutes
   Cause: signoff keeps a command bench's output in the bench's ``command.log`` and prints
   the figures only at the end, and ngspice in batch mode prints nothing while a transient
   runs.
   Fix: the loop deck pauses every 20 clocks (``stop when time > ...`` and ``resume``),
   which writes the time reached to the run's log without moving any time point. The bench
   turns that into a line for each run with its clock and CPU a clock so far, and
   ``make loop`` follows ``command.log`` while signoff runs.

Operating point of the stability bench fell back to a transient one
   Cause: once the loops were closed through int1_core itself, its summing nodes had no DC
   path in a held phase other than the off switches. Newton, gmin and source stepping all
   failed, and the transient operating point left the phi2 outputs 0.48 V apart and the
   common modes 0.32 V above vcm.
   Fix: the stability, noise and OTA benches are centred on vcm (vss at −vdd/2, avdd at
   +vdd/2) with ``rshunt``, which holds those nodes at vcm. At 1e12 the operating points
   still failed at ff_hot, so it is 1e10. The CM fixtures feed cmc through 100 MΩ rather than
   1 GΩ, because 1e10 on cmc pulled it low enough to leave both phi2 outputs at the rail at
   ff_hot, and the gate paths return only the differential output, so the gates' common mode
   stays at vcm. The operating points now converge at every corner.

Layout
------

A planted phi1 coupling on the summing plate sp did not move the offset
   Cause: sp floats through both edges of phi1, so the charge that a coupling to p1 puts
   on it at the rising edge comes back at the falling edge. With 1 fF from sp to p1 the
   extracted core's nominal offset at tt went only from 0.012 mV to 0.076 mV.
   Fix: the layout fault couples the top plate of Cs and Cwp (jp) to p1 instead. jp is held
   at vcm through a p1 switch, so the charge of the falling edge after that switch opens
   is trapped and integrated in phi2. 1 fF gives 4.7 to 6.6 mV over the three corners.

LVS found no switch subcircuit in the core's schematic
   Cause: ``tgate`` lives in its own file. Listing it as a cell without layout let LVS run,
   but the offset row then failed because the bench uses a cell with no layout.
   Fix: the core's own entry in the configuration gives both files as its schematic.

Via3 at the ends of the vss lines (V3.c1)
   Cause: the vss lines of the fan-out ended at the centre of the vias that join them, so
   Metal3 had no end enclosure. Only the kit's maximal deck checks this rule.
   Fix: the vss lines run 0.5 µm past the joining vias.

Storage noise of 11.0 uV at ff_hot with Cst at 1 pF
   Cause: the first drawing of the eight-unit Cst gave each of the summing, integrating and gate nets
   a line under the array that joins its tracks and one over the switches that joins its terminals,
   and took the bench's figure from 283 fF to 258 fF at tt. Most of what remained was substrate
   capacitance of track edges (the kit's extraction gives TopMetal1 37 aF/um of edge to substrate)
   and p and n tracks side by side in the gaps, which count twice in the differential charge: jp to
   jn was 16 fF and jp to hp 13 fF. Keeping those pairs 4 um apart on TopMetal1 and 2 um on Metal4
   gave 199.5 fF at tt and 199.8 fF at ff_hot, with a storage term of 9.34 and 11.03 uV
   (``signoff sim signoff/seiro.toml noise --corner tt``, then ``--corner ff_hot``, on a working
   copy after commit 120cbe3). The bus pitch is no lever: on the old core 3 um raised the figure to
   317 fF through longer drops and 1 um to 294 fF through closer lines. Cst with its bottom plate on
   the summing node, in the same map, gave 205 fF against 190 fF, because its units then cannot
   share a run with Cs and Cwp.
   Fix: see the next entry.

Storage noise of 10.7 uV at ff_hot with wider track spacing
   Cause: with 8 um between clashing TopMetal1 tracks, tracks 3 um from the plates and 1.64 um wide,
   the figure was 177.4 fF and the storage term 10.73 uV at ff_hot (same command, working copy). The
   Cs and Cwp units of the centre columns each kept a track of their own, and that of the right half
   runs 70 um down the gap.
   Fix: a top-plate run that meets a unit of its own net in the column to its left joins it by a
   Metal5 link under the gap's tracks, so jp and jn keep one track in each half. That gave 156.8 fF
   and 10.42 uV at ff_hot (commit d618042). The outer column then sends its tracks inwards, beyond
   its own bottom-plate tracks, which brings the integrating nets' lines a column nearer the centre:
   142.4 fF and 10.22 uV at ff_hot (commit 8776eaf).

Bias PMOS over 20 µm from a well tie (LU.a)
   Cause: the first drawing of ``bias`` had well ties only at the two ends of its 90 µm PMOS
   row, so six of its devices lay more than 20 µm from one.
   Fix: a well tie after every second unit, at places mirrored about the row's centre, so the
   common centroid holds.

Middle heat DAC units over 20 µm from a substrate tie (LU.b)
   Cause: the 17 places of the unit row (about 200 µm) had substrate ties only at the ends.
   Ties between the units would have broken their even pitch.
   Fix: one substrate tie runs under the whole unit row, beyond the gate bars, and drops to
   vss under the end ties.

Tops of OTA1's inner m7 and m8 fingers over 20 µm from a substrate tie (LU.b)
   Cause: the ties of OTA1's nmos row were 1 µm squares at its foot. m7 and m8 have 18 µm
   fingers, placed as four halves between two ties 29 µm apart, so the tops of the two inner
   halves lay up to 21.9 µm from the nearest tie. The kit's deck, as signoff runs it, flags
   only N+Activ of which no part lies within 20 µm of a tie, so its DRC passed the row.
   Fix: every substrate tie of OTA1's nmos row runs the row's full 18 µm, and no part of its
   N+Activ now lies further than 15.0 µm from one. Nothing else moved: the extracted wiring
   went from 393.7 to 393.9 fF and the phase margin stayed at 76.5° at ss_cold
   (``signoff run signoff/ota1.toml`` before and after the change). The distances were
   measured with KLayout's region operations on the drawn GDS, outside the project.

Via3 with no Metal4 at the heat DAC's supply label (M4.c1)
   Cause: the join of the two load resistors' supply ends used the full via stack up to
   Via3, but nothing drops from it, so Via3 had no Metal4 around it.
   Fix: the join stops at Metal3, where hvdd is labelled.

Two Metal4 drops of one net 0.4 µm apart in carosc (M4.b, V3.b)
   Cause: the check that places carosc's PMOS row against its NMOS row only looked for drops
   of different nets, and two drops of one net landed 0.4 µm apart on their line, too close
   for Metal4 and Via3 and too far apart to merge.
   Fix: the check refuses drops of one net that are closer than the Metal4 pitch unless they
   lie on each other, and the row moved on to the next free place.

Drawn comparator held its last decision at ±1 mV
   Cause: the first drawing gave each net one Metal3 line, with partners next to each other
   but nothing between one pair and the next. sn lay beside yb and coupled 2.1 fF to it
   against 0.3 fF from rn to y, and inp coupled 0.9 fF to xn. A second drawing mirrored the
   stack of lines about its centre, with vss lines between the groups. The p side's drops
   from the nmos row then ran about half the stack further than the n side's, and inp
   coupled 3.6 fF to xp against 2.7 fF from inn to xn. In both, y stayed low after +1 mV at
   tt, where the schematic without its wire estimates decides in 2.2 ns
   (``signoff sim signoff/comparator.toml comparator_decide --corner tt``, with and without
   ``--schematic``, working copies after commit 7cdee6e).
   Fix: the rows are mirror images about one axis, every pair of partner lines lies side by
   side between two static lines, and both lines of a pair run the same span (commit
   025b7c4, next entry).

Drawn comparator wrong on every decision from the held second integrator
   Cause: with the fix above the comparator's own row passed (4.04 ns at tt), but in the
   ``comparator`` bench the two copies driven by the second integrator held at +1 mV and
   −1 mV gave y low on all 75 decisions, at tt and at the four crossings
   (``signoff sim signoff/seiro.toml comparator --corner tt`` and the crossings command, on
   commit aa582a8). The drops to the nearer line of each pair were one pitch shorter than
   their partners', so the clock's drops beside them coupled 1.35 fF to rn against 1.22 fF
   to sn. The pair placed A B B A about a single tail device put xn's halves inside, next
   to the tail's drops, and tail coupled 0.84 fF to xp against 0.72 fF to xn. The own
   row's deck, with its 1 kΩ source, had not shown this.
   Fix: a drop to the nearer line of a pair runs on to its partner's line, and the pair is
   interdigitated about a tail drawn as two mirrored halves (A B T T A B), so the mirror
   takes every net of one side onto its partner. The extracted couplings of partners then
   agree within 0.02 fF, except those of y and yb to the two supplies. At tt the bench
   gave no decision error, 0.56 mV of offset and 7.1 mV of differential kickback, and the
   own row 4.13 ns (commit f539274).

Via3 space of OTA2's drops (V3.b)
   Cause: OTA1's script shifts the pmos row until no pmos drop runs past an nmos drop on Metal4,
   but it lets two drops that end on the same bus sit side by side. In OTA2's first drawing a pmos
   and an nmos drop of one net reached their bus 0.22 um apart, and their Via3 squares were then
   0.03 um apart.
   Fix: OTA2's script also shifts the row when a pmos drop would meet an nmos drop on the same bus.

Lines between the drawn leaves left with no load
   Cause: when the nine other leaves were drawn, their schematics lost every ``cw_*``
   estimate, as ``int1_core`` had. Most of those, however, stood for lines that run between
   leaves (the switch drivers' clock and select lines to both cores, the bias outputs, the
   level shifters' outputs and the summing and common-mode lines inside ``int2``), which no
   leaf's extraction holds. The CI run of commit 7817015 therefore simulated the loop with
   those lines unloaded.
   Fix: the same estimates now sit in ``ip/seiro.spice`` and ``ip/int2.spice``, the levels
   that own those nets, until the top level is drawn. Side by side at tt, 20 clocks of loop
   run A cost 3.90 s of CPU a clock with them (commit 149bbd8) against 3.52 s without
   (commit 3d55df2), both as ``signoff sim signoff/seiro.toml cpu --corner tt``.

Test logic
----------

Hold repair ran out of buffers in the flow
   Cause: the first constraints gave the BIST clock 0.5 ns of uncertainty for hold as well
   as setup. With a hold margin of 0.1 ns every register-to-register path missed hold by up
   to 0.375 ns, and the repair after the clock tree stopped at its buffer limit (RSZ-0060)
   after 101 buffers.
   Fix: the uncertainty applies to setup only and the hold margin is 0.05 ns. Routed by the
   ``flow`` bench at commit f4aac47, the BIST has 49 repair buffers and 0.12 ns of hold
   slack at the fast corner.

The reset test read every known output as unknown
   Cause: Icarus 13's ``$isunknown`` returned true on the concatenation of the BIST's
   outputs while every bit was 0 or 1, so all 82 checks failed.
   Fix: the test takes the reduction XOR of the outputs, which is x only when a bit is x or
   z. A copy of the BIST whose reset leaves ``test_step`` out gives 18 unknowns in it.

The self-checking bench crashed Icarus at load
   Cause: ``vvp`` stopped with a segmentation fault before the first statement while the
   bench kept the last sampled bits in a queue inside an automatic task.
   Fix: the bits go into a COUNT-bit shift register at module level.

Decimation filter
-----------------

FIR stopband placed past the sinc words' Nyquist frequency
   Cause: the first least-squares design took the first alias band at the sinc rate less
   the band (68.4 kHz) in place of the output rate less the band (29.3 kHz), so its grid ran
   backwards from 68.4 to 39.06 kHz, above the sinc words' Nyquist frequency. The fits
   were unusable, with passband ripple of 4 dB or more at every length from 15 to 23 taps.
   Fix: the stopband runs from 29.3 to 39.06 kHz. At 19 taps the response is flat to
   0.0017 dB and 82.5 dB down from 29.3 to 48.8 kHz.

FIR with a multiplier larger than the first integrator
   Cause: the first FIR summed a symmetric pair a clock through one 20 × 16-bit signed
   multiplier. The flow's synthesis mapped the decimator to 6502 cells and 92,300 µm²,
   two thirds of it combinational, about twice ``int1_core``.
   Fix: the pair sum is shifted to each set bit of its coefficient and added, one term a
   clock, 49 clocks a word. Synthesis now gives 4211 cells and 70,839 µm², 39 % of it
   registers.

Decimator flow of 30 CPU minutes, against about one planned
   Cause: the first pass of detailed routing left about 1,360 Metal2 spacing and short
   violations on the decimator's 4,279 instances, and clearing them took 19 of the flow's
   30 CPU minutes (``signoff sim signoff/seiro.toml flow`` on commit fea17c1). A trial at
   30 % utilisation and a placement density of 0.5, without the repair after global
   routing, still began with 1,319 violations and spent 5.4 CPU minutes on the first pass
   against 6.1, so it was stopped there.
   Fix: none in the flow's settings, which stay at 45 % and 0.65. The delay line and the
   enable multiplexers in front of its registers (the kit has no enable flip-flop) held
   about half of the decimator's cells' area, so the design was made smaller (next entry).

Decimator of 74,826 µm², most of it the delay line and its multiplexers
   Cause: the first design kept the 19 words of the FIR's line in parallel registers, each
   flip-flop behind an enable multiplexer, and read the pairs through two 19-to-1
   multiplexers and a barrel shifter. Routed, it had 4,279 instances and 74,826 µm², and
   its flow took 1786 s of CPU (commit fea17c1).
   Fix: the comb delays and the line are bit-serial rings that shift every clock, one turn
   of them a sinc word runs the comb, moves the line on and sums the taps a bit a clock
   into an 18-bit sum, and synthesis maps for area. Every word and valid edge is
   unchanged. At commit a082f65 the flow gave 1950 instances and 42,983 µm², and took
   573 s of CPU (375 s wall), 369 s of it in detailed routing, whose first pass began with
   346 violations. A turn and its wait must end before the word is due, so SINC_FACTOR is now
   64 or 128. The flip-flops are now 73 % of the synthesised area, and 342 of the 554 hold
   the line.

Flow bench past its time limit in CI
   Cause: after the smaller decimator the bench's limit was cut from 45 to 20 minutes, from
   a run of about 10 minutes with the machine otherwise quiet. In CI the flow shares the
   eight cores with the loop's fifteen runs. It took 18 minutes in the clean-clone run of
   commit 8f47eb6, and in that of commit f6ff7f4 it had not finished after 20, so
   ``flow_violations`` and ``flow_slack`` gave no value and the run ended in error.
   Fix: the limit is 45 minutes again. The flow's own work did not change: alone, on commit
   f6ff7f4 (``signoff sim signoff/seiro.toml flow``), the decimator took 476 s of CPU, as in
   the CI run of commit 8f47eb6. No CI run has been made with the 45-minute limit yet.

The decimator bench did not compile (bench)
   Cause: a loop variable was named ``edge``, which is a keyword of SystemVerilog, and
   Icarus reported a chain of syntax errors.
   Fix: the variable is ``rising``.

Icarus refused the decimator's parameter check (bench)
   Cause: Icarus 13 takes only a single string in an elaboration-time ``$error``, and the
   check printed the factor with a format.
   Fix: the message is a plain string.

The model's SNDR code refused the word record
   Cause: ``spectrum`` in ``seiro/model.py`` refuses records under 1024 values, and the
   decimated record of the same 65536 clocks holds 512 words.
   Fix: ``spectrum``, ``band_powers`` and ``sndr_db`` take the shortest length as an
   argument. Both records have the same 128 bins across the band.

Decimated SNDR above the bits' own on some seeds
   Cause: over six noise seeds of the model the words gave 0.04 to 0.06 dB more SNDR than
   the bits on four, because the last 512 words are centred about 680 clocks before the
   bits of the same record and so see slightly different noise. A loss below zero would meet a lone maximum only
   by being negative, which signoff fails.
   Fix: the row ``decimated_sndr`` bounds the loss from −0.5 to 1 dB.

Behavioural model
-----------------

A planted fault in OTA1 drew a short
   Cause: ``layout/ota1.py`` straps the sources and the drains of a device on Metal2 at 30%
   and 70% of its finger height, 0.4 µm wide, so on a device of several fingers 1 µm high
   the two straps touch. A tail drawn 6 µm wide in six fingers was drawn with its drain
   strap on its source strap (vss), and the OTA block run drew 2.7 mA and gave no GBW.
   Fix: the planted fault is a length slip in the cascode bias diode instead. Every
   multi-finger device of OTA1 has fingers 5 µm high or more.

Model SNDR at tt under the 86 dB stretch row, three attempts
   Cause: the kT/C of Cs and Cwp is fixed at 12.7 µV at tt by the 500 fF sampling
   capacitors, so the 86 dB stretch row at −6 dBFS leaves about 11.5 µV for the OTA and
   storage terms together. The three attempts each ran the ``model`` bench at tt, with
   ``int1_core``, ``ota1`` and ``cmfb`` extracted:

   1. OTA1 resized for slew and lower folding gm, old core: 83.9 dB, 22.3 µV in all
      (commit eb07d79).
   2. The core with Cst at 1 pF and the summing wiring halved, with that OTA1: 85.53 dB,
      18.54 µV (OTA 10.27, storage 8.71 µV), on a merge of the two (commit 647fc99).
   3. OTA1 with 240 µA of tail, 90 µA sinks and 500 fF across its outputs: 85.93 dB,
      17.31 µV (OTA 7.85 µV), commit 5660959.

   Fix: none kept beyond the third. The stretch row stays missed at tt by less than the
   0.6 dB spread of one seeded record, and it stands in ``signoff/pending`` with its best
   figure. More capacitance across OTA1's outputs needs more sink current to hold
   40 V/µs, and the figure of merit already falls with each added milliwatt.
