=================================
Pitvane design review of the plan
=================================

1. Method
=========

The plan was reviewed against the specification before any design work, by
reviewers who had no part in it and who had only the requirements and the
plan. Each finding below was worked as a concrete case by reading and
arithmetic, and the loop findings were checked by recomputing the third-order
response. A second reading of the plan later added the cases of section 3,
and the readings of the two revised plans are in sections 4 and 5.
Nothing in the review was simulated. The column "Exists" says whether the
covering test or run is in the project now.

2. Findings of the first review
===============================

The table lists each finding with the fix taken into the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 1
     - With C1/Cp = 20, a damping above 1.0 and a third pole five times the
       crossover hold together only for damping of 1.00 to 1.03, where peaking
       is 1.47 dB, on the 1.5 dB row.
     - high
     - C1/Cp = 40 and damping of 1.1 to 1.35 at every corner, N and band,
       judged by the model's .ac at both ends of the damping spread.
     - rows peaking_n10 and peaking_n20 (model)
     - yes
   * - 2
     - At a 1.5 MHz crossover the widest hop inside one band (N = 17 to 20)
       settles to 500 ppm in 2.1 to 2.8 us, over the 2 us row.
     - high
     - Crossover of 3.0 MHz within 10 % (x·y near 0.75), 3 dB bandwidth of 4.0
       to 4.5 MHz.
     - row hop_in_band on the widest in-band hop, both ways (model)
     - yes, missed at every corner
   * - 3
     - When REF stops, DN stays on, the ring slows and stops, and the monitor,
       REF_FLAG and the register block, all clocked by REF, freeze.
     - high
     - A watchdog clocked by FB sets REF_FLAG after 8 FB cycles and asserts
       HOLD. The register block runs on PCLK with synchronised status.
     - row monitor_reference_flag (model), logic bench case with REF stopped
     - yes
   * - 4
     - A 16-cycle search window resolves 6.25 %, so the search can leave the
       target 2 % from a window edge, and a later temperature change pushes
       VCTRL out of the window.
     - high
     - 256-cycle windows, the band whose mid-window frequency is nearest the
       target, a band table reused for hops, a new search on loss of lock.
     - logic bench case on a band boundary, row cold_start (model)
     - yes
   * - 5
     - C1 and Cp hold VCTRL and VBP at VDD during a 1 us ramp, the replica
       servo holds zero current and the pumps deliver nothing.
     - medium
     - PRESET and HOLD are 1 at the logic's reset, so the preset pulls VCTRL
       to mid-window from power-up.
     - row oscillator_start, start case of the oscillator bench with filter,
       pumps and preset attached on a 1 us ramp; project row
       bias_single_state, DC sweeps of VDD up from 0 V and down from full
       supply over the bias generator with its loads (bias bench)
     - yes
   * - 6
     - At a damping of 1 a frequency step overshoots by 13.5 % of the step, so
       a hop from 750 to 1000 MHz peaks near 1.03 GHz.
     - medium
     - The model reports the peak of every hop as a stretch row. Wide upward
       hops step N one count at a time if that row is missed.
     - stretch row hop_overshoot (model)
     - yes, missed
   * - 7
     - With C1 = 30 pF the filter resistor came to 14 to 16 kOhm and its noise
       to 4 to 8 ps, over its 4 ps share.
     - medium
     - C1 = 80 pF, so R falls to 3 to 5 kOhm.
     - rows random_jitter and random_jitter_stretch (model estimate)
     - yes, the noise budget of the model bench, on the extracted oscillator
   * - 8
     - Four 1.4:1 bands with 15 % overlap cover 2.53:1, while the corners need
       2.44·r:1 with r of 1.24 to 1.35, and an extracted ring loses a further
       20 to 55 %.
     - high
     - Bands of 1.5:1 or more, overlap of 15 % or more, and schematic margin at
       both ends (1.15 GHz at slow, 430 MHz at fast). The layout re-centres
       the band capacitors.
     - rows range_low, range_high and band_overlap (oscillator bench)
     - yes, on the extracted oscillator, with the fixed band capacitor
       re-centred
   * - 9
     - A 5 us lock run, a separate 3 us step run and the fits came to about
       42 minutes a corner, over the 30-minute limit of a bench.
     - high
     - One transistor run a corner: preset, lock, 20 measured cycles, then the
       reference step. The command is timed and its minutes key set.
     - rows lock_typical, lock_corners and model_agreement (loop bench)
     - yes, two-run form
   * - 10
     - With a 2.3 uA pump the 60 ps row allowed only 6.9 nA of leakage on
       VCTRL, and the bench held only the PFD and pumps.
     - medium
     - C1 = 80 pF and a 3 MHz crossover give 20 to 40 uA. The bench loads the
       pumps with the real filter, the preset off and the bias input.
     - row static_phase_error (PFD-and-pump bench, with mismatch)
     - yes

3. Cases of the second reading
==============================

The table lists the cases that held for the plan, with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 11
     - A reference pause closes the 64-cycle window far above its count, the
       loss of lock starts a search, and the search runs the tile at up to
       2 GHz for 5 us at N = 10.
     - high
     - A glitch-free gate on the tile clock is closed from the start of any
       search until lock, so no search clock reaches the tile.
     - project row search_tile_clock (model), which counts the output
       edges that pass TCLK_EN from reset release to LOCK through the band
       search
     - yes
   * - 12
     - A band chosen at -40 C near its top loses its target as the tile warms
       to 125 C, because the ring slows by more than the 5 % left.
     - high
     - Span and overlap are sized so that a band chosen at either
       temperature end holds its target inside the window at the other.
     - drift measurement of the oscillator bench, gated
     - yes
   * - 13
     - After REF stops, DN runs for about 300 ns before the watchdog trips,
       HOLD then freezes the ring about 27 % low, and leakage walks VCTRL to a
       rail within about 1 ms.
     - high
     - On REF_FLAG the tile clock is gated off and PRESET is asserted with
       HOLD, so VCTRL stays driven. The loop relocks from the preset before
       the gate opens.
     - row monitor_reference_flag with the clock gate case (model)
     - yes
   * - 14
     - A DC sweep finds one bias solution per supply value, and a 1 us ramp
       pushes enough current through parasitic capacitance to start the
       amplifier, so neither shows that a zero-current state is absent.
     - medium
     - A transient at full supply from VBN at VSS and VBP at VDD, released,
       must oscillate. A 1 ms ramp is added.
     - row oscillator_start (oscillator bench); project row
       bias_single_state (bias bench), which compares a sweep up from 0 V
       with one down from full supply
     - yes

4. Findings of the revised plan
===============================

After the first transistor cut the plan was revised (two-run lock in CI, a
re-centred frequency plan, a clamp on the ring's top, a tile clock gate, a
preset on reference loss) and read again by one reviewer who had no part in
it, with the requirements, the plan and the first cut's figures. The table
lists each finding with its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 15
     - A transistor run started from the settling run's fitted VCTRL is not
       in lock. At 5 GHz/V a 1 % fit error is 2 mV, which gives about 420 ps
       of phase error by the sixth reference cycle, a ratio of 20.037, and a
       model error near 37 %.
     - high
     - With HOLD high, VCTRL is trimmed on the transistor ring, buffer and
       divider by short runs, a Newton step from the fit's gain and then
       secants, until FB is within 0.05 % of the reference. Each run starts
       from an operating point with the ring's outputs held apart. REF starts
       on a measured FB edge and HOLD falls there.
     - rows lock_corners, lock_corners_ratio and model_agreement (loop
       bench), with the trim's last error printed as trim_error_ppm
     - yes
   * - 16
     - Thirty mismatch samples of a pfdcp deck that searches lock points with
       the ring, and a settling run that starts the logic's search from reset,
       put CI past the 240 core-minutes of two cores in 120 minutes.
     - high
     - The oscillator bench gates the lock points once a corner. The pfdcp
       deck holds no ring and measures five points across the lock span. The
       logic loads its band table from a parameter when no search is needed.
     - row static_phase_error (samples at tt, slow and fast), row lock_span,
       CPU time recorded in the README
     - yes
   * - 17
     - PRESET, HOLD and TCLK_EN are registers clocked by REF, so after REF
       stops they never change. DN stays on, VCTRL leaves the window within
       0.5 to 0.9 us and the tile keeps a clock that slides towards zero.
     - medium
     - REF_FLAG asserts PRESET and HOLD and clears TCLK_EN asynchronously.
       They are released through the REF domain once REF toggles again.
     - logic bench cases with REF stopped high and stopped low, row
       monitor_reference_flag (model)
     - yes
   * - 18
     - Re-centring lifts the fastest band, so at the fast corner and VCTRL at
       0 V the ring would run at 4.5 to 6 GHz, beyond a buffer sized for the
       first cut's 4.35 GHz.
     - medium
     - A clamp on VBN that tracks the replica and engages below the window's
       bottom limits the ring current. Buffer, first divider cell and clock
       gate count the clamped top at fast with 10 % margin.
     - row divider_top at every corner, with the clock gate on CLK, and
       project row divider_ratios (divider bench), every N from 10 to 20 at
       12 % above the clamped top
     - yes
   * - 19
     - If TCLK_EN fell on a band-change hop, the tile would wait for four
       64-cycle windows after the preset, 5.5 to 6.8 us, while a row read on
       CLK would pass at 2.3 us.
     - medium
     - A hop from the band table is no search and leaves TCLK_EN high. The
       hop rows are measured on TCLK.
     - rows hop_in_band and hop_band_change on TCLK (model), logic bench case
       of a hop with a band change
     - yes

5. Findings of the hop from a calibrated preset
===============================================

The model showed that no hop inside one band settles within 2 us, so the plan
was revised to take every hop's VCTRL from a preset calibrated for each
operating point, to track the lock point against drift and to restart the
divider at the hop's end. One reviewer who had no part in the revision read
the requirements and the whole plan, looking for failures at limits, errors
and mode changes. The table lists each finding with its fix. Rows and cases
marked "no" belong to the calibration, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 20
     - A hop from N = 13 to 18 holds the divider through the preset, so the
       64-cycle window that holds it counts 55 to 57. One step of N is about
       3 counts, so the window flags, LOL starts a search, TCLK_EN falls and
       the hop takes over 26 us on TCLK.
     - high
     - The monitor restarts its window at HOLD's fall, and the lock detector
       judges only whole windows after it. A loss of lock after that window
       still starts a search.
     - logic bench case of back-to-back hops that fails on any LOL,
       FREQ_FLAG or fall of TCLK_EN; row monitor_quiet (model)
     - yes
   * - 21
     - At tt, N = 18 locks in band 2 at 900 MHz with VCTRL near 0.490 V.
       Switching to band 3 for N = 19 at that VCTRL runs the ring at 1.32 GHz
       for some 80 output cycles with TCLK_EN high.
     - high
     - The band bits change at the end of the preset when the new band is
       faster and at its start when it is slower, so the ring passes below
       both targets.
     - project row on the fastest reference cycle of TCLK in every hop, within
       5 % of the higher target (model, every corner), with the 10 to 20 and
       18 to 19 hops among its cases
     - yes, row hop_peak
   * - 22
     - Landing within 2 mV after a 92 mV move in 160 ns needs 0.52 kohm or
       less into C1, while a ladder on a 0.3 mW share would show about
       3.5 kohm at its middle tap and leave 57 % of the step.
     - medium
     - The ladder draws 1 mA (2.2 mA as built) only while PRESET or TRACK is high, a one-hot
       selector puts one switch in series, and the preset's hold count is set
       from the settling that the preset bench measures.
     - project rows preset_settle, preset_monotonic and preset_leakage
       (preset bench, every corner), run once at the crossings outside CI
     - yes
   * - 23
     - The taps are fractions of VDD while the ring follows VDD - VCTRL, so a
       code's lock point moves about 3 % of frequency for 10 mV of supply. A
       table filled at 1.26 V and used at 1.14 V lands about 36 % off.
     - medium
     - While locked, TRACK powers the ladder once every 1024 reference cycles
       and a clocked comparator finds the live code of VCTRL in six steps. A
       hop adds the difference between the live code and the table's code to
       the new N's code.
     - project rows comparator_offset (10 samples), comparator_kickback and
       comparator_decision (comparator bench, every corner); model cases that
       fill the table at one end of the supply and temperature ranges and hop
       at the other, held to row hop_in_band
     - comparator bench yes, model cases no
   * - 24
     - REF stops in the third cycle of a hop. PRESET, HOLD and DRST stay high,
       DRST holds FB, so the watchdog clocked by FB never counts its 8 cycles,
       REF_FLAG stays low and the tile runs open loop on the tap.
     - medium
     - DRST holds the divider for the last reference cycle of the preset only,
       and REF_FLAG ends a hop at once, with TCLK_EN, PRESET and HOLD driven
       asynchronously as before. The divider ends a restart by itself about
       32 CLK cycles after DRST rises, so FB returns if REF stops in DRST's
       own cycle.
     - project rows divider_restart (restart bench, every corner: the REF
       edge that ends a restart at eleven phases across one CLK period, one
       at each N, not eight at every N, at 500, 750, 1000 and 1050 MHz),
       divider_restart_count (counts after a restart at the clamped top) and
       divider_restart_release (held divider released by a DRST pulse and by
       the bounded count); logic bench case that stops REF at each cycle of
       a hop
     - yes

6. Findings of the preset ladder, comparator and divider restart as built
=========================================================================

The ladder, the comparator and the divider restart were built with their
benches and placed in the top level with their inputs at rest. One reviewer
who had no part in them read the netlists and benches against the plan,
looking for faults between the blocks in a hop, a tracking burst,
calibration, power-up and reference loss, and ran the case of finding 25 as a
transient of the landed ladder, comparator and kit AND gate on 128 pF at tt.
The table lists each finding with its fix. The tracking burst and the
calibration are not built yet, so their rows and cases read "no".

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 25
     - The comparator's input pair rests unbiased and TAP idles near 0.9 to
       1.05 V, so a burst from rest at code 32 draws 40.6 fC from C1, another
       18 fC as TAP rises at TRACK's fall, and leaves 4 fC: VCTRL moves 0.32
       to 0.47 mV every 20.48 us.
     - high
     - VCTRL reaches the comparator through a path that a burst does not
       disturb, so a whole burst from rest displaces 5 fC or less.
     - burst bench with a project row on the largest charge displaced from
       VCTRL, every corner
     - no
   * - 26
     - The first clock of a burst comes while TAP still falls from its idle
       level, the comparator's first decision after rest is not valid, and a
       code stepped by the REF rise that clocks the latch is judged a cycle
       late, so a wrong first bit can put a hop 15 % or more off.
     - high
     - A burst is seven reference cycles, the first dropped, with the code
       stepping on one REF edge and the decision on the other.
     - burst bench codes 5, 31, 33 and 58 within one code; logic bench
       cases with a comparator model whose first decision is random
     - no
   * - 27
     - VCTRL follows the supply through C1 while a tap is a fraction of VDD,
       so a 10 mV, 10 MHz supply sine reads up to 1.2 to 1.7 codes off, and a
       droop on every REF edge biases every burst alike.
     - high
     - The live code is the median of the last three bursts. Where the droop
       case still reads more than one code off, the ladder hangs from VDD.
     - burst bench cases under the supply sine at 16 phases and a 20 mV droop
       on every REF rise
     - no
   * - 28
     - A second hop within about 25 us of the first finds a live code taken at
       the N before the first hop, 16 to 23 codes off.
     - high
     - The logic keeps the offset between the live code and the table code of
       the N where it was taken, carries it across hops and runs a burst as
       soon as each hop locks.
     - logic bench cases of two in-band hops 10 us apart and of a hop after a
       band change; a model case of back-to-back hops with the table filled at
       the other supply end
     - no
   * - 29
     - HOLD fell one reference cycle after PRESET and DRST, so the first FB
       rise could meet a REF edge that HOLD still masked, and DRST reached
       the divider late by the logic's clock-to-output delay. The restart was
       measured only from DRST's own pin, at 500 MHz and at the clamped top.
     - high
     - PRESET, DRST and HOLD fall on one REF edge, and the top level retimes
       DRST's fall to REF. The restart is measured from that REF edge at 500,
       750, 1000 and 1050 MHz, and at the clamped top the divider must count
       N exactly after a restart.
     - rows divider_restart and restart_count (restart bench, every corner);
       logic bench case of the three falling on one edge; project row
       hop_peak (model, every corner)
     - restart bench yes, one phase at each N and not eight; logic case
       yes; hop_peak yes
   * - 30
     - A power-up DC solution left the divider held with DRST low, and REF
       lost in DRST's cycle of a hop held FB, so the watchdog never counted
       and REF_FLAG never rose.
     - medium
     - The logic raises DRST at reset, at the start of every search and after
       a monitor window with no FB edge, and the divider ends a restart by
       itself about 32 CLK cycles after DRST rises.
     - restart bench case from the held state; logic bench cases of a stuck
       FB and of REF stopped in each cycle of a hop
     - yes
   * - 31
     - The ladder's bottom switch opens about 70 ps before the NMOS pass gate
       shuts, and the gates' channel charge leaves 0.5 to 1 mV on C1 at
       PRESET's fall, which calibration never sees.
     - medium
     - The pass gates open before the ladder's switch, and the preset bench
       reads VCTRL after PRESET falls at both ends and the middle of the span.
     - preset bench row on the release step, 0.5 mV or less, every corner
     - no

7. Findings in runs of the landed design
========================================

These faults were found in runs of the landed design. The table lists each
with its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 34
     - A store of fit runs shared by the model, loop and fault benches copied
       the files of a noise kick that ran beside another, and a fault's bench
       read a waveform cut short.
     - high
     - No store. Every bench simulates every run that it reads.
     - the clean-clone CI run
     - yes
   * - 35
     - At slow and -40 C the search failed N = 18 to 20, which band 3 reaches
       inside the lock span.
     - high
     - CAL_FAIL only beyond the reach counted at codes 0 and 63.
     - rows search_reach and start_lock, at slow and -40 C too
     - yes
   * - 36
     - Slow devices at -40 C lock every N in band 3, whose ring answers VBP
       most: 5.65 MHz bandwidth.
     - high
     - Band 3 takes three halves of the integrating current on VBP.
     - bandwidth and peaking rows, slow at -40 C too
     - yes
   * - 37
     - Documents gave hop, supply-jitter and fast bandwidth figures without
       their conditions: code 32 after a search, static supply sensitivity,
       a model's agreement at fast.
     - medium
     - Each condition stands where its figure is given.
     - README and datasheet
     - yes
