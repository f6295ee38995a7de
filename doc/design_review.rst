===============================
Pitvane design review of the plan
===============================

1. Method
=========

The plan was reviewed against the specification before any design work, by
reviewers who had no part in it and who had only the requirements and the
plan. Each finding below was worked as a concrete case by reading and
arithmetic, and the loop findings were checked by recomputing the third-order
response. A second reading of the plan later added the cases of section 3.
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
     - no
   * - 2
     - At a 1.5 MHz crossover the widest hop inside one band (N = 17 to 20)
       settles to 500 ppm in 2.1 to 2.8 us, over the 2 us row.
     - high
     - Crossover of 3.0 MHz within 10 % (x·y near 0.75), 3 dB bandwidth of 4.0
       to 4.5 MHz.
     - row hop_in_band on the widest in-band hop, both ways (model)
     - no
   * - 3
     - When REF stops, DN stays on, the ring slows and stops, and the monitor,
       REF_FLAG and the register block, all clocked by REF, freeze.
     - high
     - A watchdog clocked by FB sets REF_FLAG after 8 FB cycles and asserts
       HOLD. The register block runs on PCLK with synchronised status.
     - row monitor_reference_flag (model), logic bench case with REF stopped
     - no
   * - 4
     - A 16-cycle search window resolves 6.25 %, so the search can leave the
       target 2 % from a window edge, and a later temperature change pushes
       VCTRL out of the window.
     - high
     - 256-cycle windows, the band whose mid-window frequency is nearest the
       target, a band table reused for hops, a new search on loss of lock.
     - logic bench case on a band boundary, row cold_start (model)
     - no
   * - 5
     - C1 and Cp hold VCTRL and VBP at VDD during a 1 us ramp, the replica
       servo holds zero current and the pumps deliver nothing.
     - medium
     - PRESET and HOLD are 1 at the logic's reset, so the preset pulls VCTRL
       to mid-window from power-up.
     - row oscillator_start, start case of the oscillator bench with filter,
       pumps and preset attached on a 1 us ramp
     - yes (no DC sweep)
   * - 6
     - At a damping of 1 a frequency step overshoots by 13.5 % of the step, so
       a hop from 750 to 1000 MHz peaks near 1.03 GHz.
     - medium
     - The model reports the peak of every hop as a stretch row. Wide upward
       hops step N one count at a time if that row is missed.
     - stretch row hop_overshoot (model)
     - no
   * - 7
     - With C1 = 30 pF the filter resistor came to 14 to 16 kOhm and its noise
       to 4 to 8 ps, over its 4 ps share.
     - medium
     - C1 = 80 pF, so R falls to 3 to 5 kOhm.
     - rows random_jitter and random_jitter_stretch (model estimate)
     - no
   * - 8
     - Four 1.4:1 bands with 15 % overlap cover 2.53:1, while the corners need
       2.44·r:1 with r of 1.24 to 1.35, and an extracted ring loses a further
       20 to 55 %.
     - high
     - Bands of 1.5:1 or more, overlap of 15 % or more, and schematic margin at
       both ends (1.15 GHz at slow, 430 MHz at fast). The layout re-centres
       the band capacitors.
     - rows range_low, range_high and band_overlap (oscillator bench)
     - schematic only
   * - 9
     - A 5 us lock run, a separate 3 us step run and the fits came to about
       42 minutes a corner, over the 30-minute limit of a bench.
     - high
     - One transistor run a corner: preset, lock, 20 measured cycles, then the
       reference step. The command is timed and its minutes key set.
     - rows lock_typical, lock_corners and model_agreement (loop bench)
     - lock only
   * - 10
     - With a 2.3 uA pump the 60 ps row allowed only 6.9 nA of leakage on
       VCTRL, and the bench held only the PFD and pumps.
     - medium
     - C1 = 80 pF and a 3 MHz crossover give 20 to 40 uA. The bench loads the
       pumps with the real filter, the preset off and the bias input.
     - row static_phase_error (PFD-and-pump bench, with mismatch)
     - yes, row unmet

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
     - a model case that counts tile clock edges during a search
     - no
   * - 12
     - A band chosen at -40 C near its top loses its target as the tile warms
       to 125 C, because the ring slows by more than the 5 % left.
     - high
     - Span and overlap are sized so that a band chosen at either
       temperature end holds its target inside the window at the other.
     - drift measurement of the oscillator bench, gated
     - no
   * - 13
     - After REF stops, DN runs for about 300 ns before the watchdog trips,
       HOLD then freezes the ring about 27 % low, and leakage walks VCTRL to a
       rail within about 1 ms.
     - high
     - On REF_FLAG the tile clock is gated off and PRESET is asserted with
       HOLD, so VCTRL stays driven. The loop relocks from the preset before
       the gate opens.
     - row monitor_reference_flag with the clock gate case (model)
     - no
   * - 14
     - A DC sweep finds one bias solution per supply value, and a 1 us ramp
       pushes enough current through parasitic capacitance to start the
       amplifier, so neither shows that a zero-current state is absent.
     - medium
     - A transient at full supply from VBN at VSS and VBP at VDD, released,
       must oscillate. A 1 ms ramp is added.
     - row oscillator_start (oscillator bench)
     - forced start only
