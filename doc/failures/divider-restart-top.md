# Divider restart late at the ring's clamped top

The first restart took DRST's fall straight from the logic. Its first FB
rise after the fall landed 0.70 to 1.64 CLK periods after the N periods at
the clamped top at tt (2.42 GHz), 0.69 to 1.63 at slow and 0.78 to 1.72 at
fast, against one period. At 500 MHz it landed -0.61 to +0.34 periods from N
at tt, -0.49 to +0.47 at slow and -0.70 to +0.25 at fast (divider bench,
schematic divider).

Cause: the CLK edge that takes the fall comes 0 to 1 period after it, and FB
follows its own CLK edge by the divider's delay, so the deviation spans
D/T - 1 to D/T, where D is the fall's setup into the synchroniser and the
CLK-to-FB delay together, about 0.66 ns at tt. D/T moves by 1.2 to 1.4
periods between 500 MHz and the top, so no count of whole or half periods
holds both within one period. Runs by hand at the top at tt, with DRST
falling near the worst phase, gave these figures.

| Attempt | Worst deviation (periods) | Side effect |
|---|---|---|
| The design as built | 1.64 | none |
| DRST taken on CLK delayed by two inverters | about 1.45 | the gate's enable rose 9 ps after the CLK edge, and the first pulse into cell 0 was cut to 193 ps |
| MODOUT and FB drivers doubled | 0.045 less | larger drivers in every cell |

## 1. Frequencies of the row

The loop runs the divider only between 500 MHz and 1.05 GHz, and a restart
comes only from the logic's hop, search or reset, with the ring inside that
range. The row therefore judges the restart at 500, 750, 1000 and 1050 MHz.
At the clamped top, which the ring reaches only when the loop runs away, the
divider has only to keep counting, and the row divider_restart_count judges
that every FB period after a restart there is N CLK periods.

## 2. Retimed restart at 1.05 GHz

The top level now ends a restart on REF's rise through a NOR gate, so the
logic's delay drops out. With the old synchroniser the restart bench
(`signoff sim signoff/pitvane.toml restart --corner slow`, schematic
divider, extracted oscillator) then landed up to 1.12 periods late at
1050 MHz at slow, where D is about 1.07 ns. Of that, 0.89 ns ran from the
CLK edge to FB (about 0.3 ns of it from MOD1 through the FB buffer) and the
rest was the gate, DRSTB and the synchroniser's setup.

Fix: the synchroniser's first stage closes two gate delays after the clock
pair's edge while the second opens on the edge itself, so a fall in that gap
passes both at once and the fall is taken later by those two delays. The
gap grows at slow devices, where FB's own delay is longest. The pull-up of
DRSTB was doubled and the retiming gate is the kit's nor2b_2. At slow and
1050 MHz the largest deviation then fell to 0.89 periods over 22 phases of
REF's edge (by hand, schematic divider). The gap of two delays stays under
half a period at 1.1 times the fast top, where the counts after a restart
still hold. Note that a fall at the gap's end can leave the second stage
rather than the first at its decision, which a simulation does not show.

The restart bench then gave these worst deviations from N periods, early
and late, over eleven phases at each clock (schematic divider, extracted
oscillator).

| Clock | tt | slow | fast |
|---|---|---|---|
| 500 MHz | -0.61, +0.28 | -0.49, +0.41 | -0.71, +0.20 |
| 750 MHz | -0.44, +0.47 | -0.28, +0.64 | -0.61, +0.30 |
| 1000 MHz | -0.30, +0.61 | -0.12, +0.76 | -0.48, +0.43 |
| 1050 MHz | -0.28, +0.64 | -0.09, +0.79 | -0.47, +0.44 |
