# Band search failed reachable targets with slow devices at -40 C

With slow devices at -40 C (ss, 1.14 V, slow passives), a start from reset
at N = 20 raised CAL_FAIL and never locked. The model bench at the slow
corner at -40 C (`signoff sim`, run by hand on a copy with the earlier
sequencer) counted band 3 at 532.8 MHz at the code-32 tap (0.501 V), and the
search failed N = 17 to 20, although the model's fit of the extracted
oscillator puts every one of their lock points inside the lock span
(search_false_fails 4, start_locked 0, no LOCK within 48 us).

Cause: the search failed a target whose nearest band's mid-window count lay
more than 35 % from it. That limit assumed the bands span about ±40 % of
their mid-window frequency across the lock span, as at the slow corner hot.
At -40 C the slow devices' threshold is highest, and band 3's mid-window
frequency falls to 0.53 of 1.0 GHz while the band still reaches 1.06 GHz at
0.40 V.

Fix: the search counts two more 256-cycle windows, the fastest band at code
0 and the slowest band at code 63, the two ends of the lock span, and fails
only a target beyond their reach. The band is still picked by the nearest
mid-window count. The same run with the new search failed no N and locked
39.5 us after reset.

Three things were met on the way.

- The model's fit stopped at slow and -40 C on its check of the preset's
  resistance, 8.2 % off a least-squares quartic in ln R. At code 63 the NMOS
  selector and pass switches turn off across the tap (0.618 V), and ln R
  bends there. A minimax quintic missed by 4.4 %, and a minimax septic fits
  within 2.1 % there and 0.3 to 0.4 % at tt, slow and fast, so the preset's
  Verilog-A takes eight coefficients at each end of the ladder.
- The first logic bench cases of the slow end scaled every band by 2.77,
  which put band 3 at 5.1 GHz at code 0. Counted at the target's N = 10, FB
  ran at 510 MHz, above the 450 MHz at which the watchdog's eight FB cycles
  outrun one REF period, and REF_FLAG stopped the search. The fast end is
  therefore counted with the divider at 20 and the slow end at 10. That also
  keeps FB near 140 MHz at the fast corner (band 3 at 2.77 GHz at code 0),
  inside the 5 ns clock that the logic is timed to.
- With slow devices at -40 C the model's band-fault case forces band 0,
  which cannot reach 1 GHz there, and the loop drove VCTRL through 0 V until
  the time step collapsed, because the fitted pump kept its current past the
  rail. The pump's current was first scaled by tanh(V/50 mV) at each rail,
  which is within 1e-7 of 1 inside the window, yet the hop run at the slow
  corner then stalled at 1.87 us in a clean-clone CI run, and the model
  bench timed out there. The share is now a cubic that reaches
  exactly 1, with no slope, 0.1 V from either rail; the same hop deck then
  wrote the same waveforms as the pump without it, and the band-fault case
  at slow and -40 C leaves VCTRL at the rail and trips FREQ_FLAG.
