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
   Fix: the loop decks set reltol to 1e-3, which gave 4.0 s a clock.
