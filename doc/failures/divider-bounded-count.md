# Divider's bounded restart count

The divider ends a restart by itself about 32 CLK cycles after RESTART
rises, so FB returns when REF stops with DRST high. The first count was a
ripple of six TSPC toggle stages on the clock pair with a keeper on the last
stage. It counted, but it added 76 transistors to the 229 of the divider,
and a divider run at 1 GHz took 9.6 s of CPU against 7.5 s without it
(60 ns at tt, schematic). Every bench that holds the divider pays that, the
loop bench included.

A switched-capacitor count replaced it, and its first two forms failed.

| Form | Count at 1.12 times the clamped top | Cause |
|---|---|---|
| PUMP charged to VDD, shared into COUNT through NMOS switches | COUNT stalled at 0.54 V, never tripped | an NMOS passes at most VDD less a threshold, so COUNT could not rise past it |
| PMOS switches, with a share window clear of the charge at both edges | about 110 cycles at tt | the window, a half period less three gates, left 80 ps at 2.7 GHz, and the share took 5.5 mV a cycle against 26 mV |
| NMOS share out of COUNT, precharged to VDD, into an emptied PUMP (built) | 31 to 36 cycles | none |

The built form empties COUNT in steps of close to c(VDD - Vt)/C while
COUNT lies above VDD less a threshold, and then by shares, so its count
follows the NMOS threshold as well as the ratio of the capacitors. The count
is read from DRST's rise to the first FB rise, less N, at 1.12 times the
clamped top with REF stopped (restart bench's bounded case, schematic), so
it holds the synchroniser's and latches' two cycles or so as well.

| COUNT | tt | slow | fast |
|---|---|---|---|
| 165 fF, CLK edges of 50 ps | 36 | 39 | 34 |
| 144 fF, CLK edges of a quarter period (built) | 33.4 | 36.3 | 31.2 |
