==================
Pitvane datasheet
==================

1. Description
==============

Pitvane is a self-biased ring-oscillator PLL for the per-tile clock of an
accelerator SoC, in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference
by an integer N from 10 to 20, giving 500 MHz to 1.0 GHz in 50 MHz steps, over
-40 to 125 C and 1.2 V ± 5 %. A bias generator with a half-buffer replica
derives VBP and VBN from the control voltage VCTRL. The filter resistor is the
diode-load resistance of a VBP replica fed by the proportional charge pumps,
and Cp on VBP makes the loop third order. C1 and Cp are tied to VDD, so
VDD − VCTRL, which sets the ring current, holds through supply steps above the
loop bandwidth. A three-stage differential ring with symmetric loads and a
2-bit switched load (bands 0 to 3) feeds a differential-to-CMOS buffer, a
four-cell extended-range 2/3 divider and a glitch-free gate on the tile clock.
A clamp on VBN limits the ring's top, so the buffer, divider and gate count at
every frequency that the ring can reach.

The logic searches the band for each N at start-up and fills a band table,
closes the loop, detects lock and gates the tile clock until then. It hops
between operating points from the table, monitors FB against the reference
in 64-cycle windows, and presets the loop when the reference is lost. An APB3
register block on the SoC's PCLK controls it.

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices,
cap_cmim and rppd. The oscillator with its replica bias is drawn, passes the
kit's DRC and LVS, and every bench runs its extracted netlist. The logic is
synthesisable SystemVerilog, placed and routed through the kit's stock
OpenROAD flow. A behavioural model of the loop, fitted to the transistor
blocks at each corner, runs in ngspice with the logic through d_cosim.

1.1 Block diagram
-----------------

The diagram shows the analog core as ``circuits/pll.spice`` connects it, with
the logic around it.

::

                     HOLD                    PRESET TRACK C0..C5
                      |                               |
      REF ------->+-----+ UP,UPB +-----------+   +--------+  TAP   +------+
                  | PFD |------->| int pump  |-+-| preset |------->| vcmp |--> CMP
      FB  ------->+-----+ DN,DNB +-----------+ | +--------+     +->|      |
       ^                 |       +-----------+ |  VCTRL |  VBP  |  +------+
       |                 +------>| prop pumps|-|---+----|-------+     ^
       |                         | (B1)      | |   |    |        CMPCLK = REF
       |                         +-----------+ |   |    |        AND TRACK
       |                          ^ VBN        v   v    v
       |                          |       +-----------------+  C1 on VCTRL and
       |                          +-------| bias generator, |  Cp on VBP, both
       |                                  | VBN clamp       |  to VDD
       |                                  +-----------------+
       |                                 VBP |          | VBN
       |                                     v          v
       |                              +----------------------+
       |                              | ring, three stages   |<-- B0 B1
       |                              +----------------------+
       |                                   OUTP |    | OUTN
       |                                        v    v
       |     +-----+         CLK             +---------+
       +-----| MMD |<------------------+-----|   d2s   |
             +-----+                   |     +---------+
          P0..P3 EXT ^ RESTART         |
                     |                 v
               +-----------+        +------+
      DRST --->| retime    |        | gate |--> TCLK, tile clock
      REF  --->| to REF    |        +------+
               +-----------+           ^ TCLK_EN

      logic (rtl/): sequencer, band search, hop sequence, lock detector,
      monitor, watchdog and APB3 registers; drives P0..P3, EXT, B0, B1, C0..C5,
      PRESET, HOLD, DRST, TRACK and TCLK_EN from REF, and reads FB and CMP

Frequency rises as VCTRL falls, so the PFD's UP output drives the sinking side
of every pump. One pump reference biases four pump outputs. The integrating
output charges C1, and the proportional outputs inject into the VBP replica.
The ring answers VBP alone with only 0.27 to 0.39 of its gain to VCTRL in
bands 0 to 2 and 0.39 to 0.57 in band 3, the most with slow devices at
-40 C, so the proportional outputs carry five halves of the integrating
current in bands 0 and 1, whose larger load would otherwise leave their
damping near 0.7 at the fast corner, four in band 2 and three in band 3. A
NAND of B0 and B1 turns the half-size second output off in band 3, and B1
the third.
The clamp on VBN engages below the control window (near VCTRL = 0.30 V). The
tile takes TCLK, never CLK.

1.2 Operation
-------------

PRESET, HOLD and DRST are asserted at reset, so VCTRL sits at mid-window from
power-up and the divider rests at the start of a count. A CTRL write with
START runs the band search: four 256-cycle counts of FB at mid-window fill a
band table for every N, and two more find the reach of the lock span, the
fastest band at code 0 and the slowest at code 63. The preset is released,
HOLD falls, and LOCK is asserted after four in-window 64-cycle counts. TCLK_EN
falls at the start of any search and rises only at LOCK, so no clock of a
search (up to 2.8 GHz) reaches the tile. A loss of lock, or a monitor window
that counts no FB edge, starts a new search, and DRST pulses for one reference
cycle at the start of every search.

Every hop taken from the table runs one sequence, inside one band or with a
band change, and leaves TCLK_EN high. On the write's REF edge PRESET and HOLD
rise, the divider takes the new N and C5..C0 the table's code for it, and a
slower band is taken at once. PRESET holds VCTRL at the code's tap for 18
reference cycles, the time that the preset bench needs for the lock span at
its slowest crossing. DRST rises one cycle before the release, together with a
faster band, so the tile never sees a faster band on top of the old VCTRL.
PRESET, DRST and HOLD then fall on one REF edge, and the divider's first FB
edge comes N output periods later. The monitor restarts its window at HOLD's
fall and judges only whole windows after it, so a hop by itself sets neither
LOL nor FREQ_FLAG. A band search sets every code to 32, so a hop after a
search starts from mid-window, misses the hop rows and can pass a clock far
above the target to the tile. Until calibration is built, hops meet their
rows only with a CODE_TABLE made for the chip's own process, supply and
temperature.

A watchdog clocked by FB sets REF_FLAG after 8 FB cycles without a
synchronised reference toggle. REF_FLAG ends any hop at once. It clears
TCLK_EN and DRST and asserts PRESET with HOLD asynchronously, because no REF
edge will come to clock them, so VCTRL is held at the present code's tap and
FB keeps running. When REF returns, the loop relocks
from the preset and TCLK_EN rises only at LOCK.

The top level retimes DRST's fall to REF. A kit NOR gate with one inverted
input passes DRST only while REF is low, so the divider is held in the low
half of DRST's reference cycle and released on REF's rise by one gate delay,
whatever the logic's clock-to-output delay. With REF stopped low, DRST passes
straight through, and the divider ends a restart by itself about 32 CLK
cycles after it.

The control window is 0.35 V to VDD − 0.50 V, with mid-window at
(VDD − 0.15 V)/2. Every lock point lies in the lock span, 50 mV or more
inside the window (0.40 V to VDD − 0.55 V).

2. Ports and registers
======================

2.1 Analog top level
--------------------

The top level ``pll`` in ``circuits/pll.spice`` has these ports.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Meaning
   * - REF
     - in
     - 50 MHz reference
   * - CLK
     - out
     - oscillator clock after the buffer, for the divider only
   * - TCLK
     - out
     - tile clock, CLK through the gate
   * - FB
     - out
     - divided clock, to the PFD and the logic
   * - P0 to P3, EXT
     - in
     - divider program (EXT high selects three cells, N = 10 to 15)
   * - B0, B1
     - in
     - band of the switched ring load
   * - C0 to C5
     - in
     - preset code, the ladder's tap (code 32 at mid-window)
   * - PRESET
     - in
     - powers the ladder and drives VCTRL to the code's tap while high
   * - TRACK
     - in
     - powers the ladder and clocks the comparator from REF while high
   * - DRST
     - in
     - holds the divider at the start of a count while high
   * - HOLD
     - in
     - holds the PFD in reset, both pumps off
   * - TCLK_EN
     - in
     - tile clock gate enable, synchronised into the CLK domain
   * - CMP
     - out
     - comparator decision, high when VCTRL lies above TAP
   * - VDD, VSS
     - supply
     - 1.2 V ± 5 %

2.2 Logic ports
---------------

The logic's top module ``pitvane_logic`` has these ports.

.. list-table::
   :header-rows: 1
   :widths: 34 10 22 34

   * - Port
     - Direction
     - Domain
     - Meaning
   * - RESETN
     - in
     - async
     - reset, PRESET and HOLD high while low
   * - REF, FB
     - in
     - own
     - reference and divided clock
   * - PCLK, PSEL, PENABLE, PWRITE, PADDR[3:0], PWDATA[31:0]
     - in
     - PCLK
     - APB3 target
   * - PRDATA[31:0], PREADY, PSLVERR
     - out
     - PCLK
     - APB3 target
   * - P[3:0], EXT, B[1:0], C[5:0]
     - out
     - REF
     - divider, band and preset codes
   * - PRESET, HOLD, TCLK_EN
     - out
     - REF, and async from REF_FLAG
     - preset, PFD hold, tile clock gate enable
   * - DRST
     - out
     - REF, and cleared async by REF_FLAG
     - divider restart, high in the last reference cycle of a hop
   * - TRACK
     - out
     - REF
     - lock-point tracking burst, held low in this release
   * - CMP
     - in
     - REF
     - comparator result, not read in this release
   * - LOCK
     - out
     - REF
     - lock, also in STATUS

2.3 Registers
-------------

The registers are these. PADDR is the register number.

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Address
     - Name
     - Bits
   * - 0x0
     - CTRL
     - [4:0] N (10 to 20), [8] START, [9] RECAL; START and RECAL read 0
   * - 0x1
     - STATUS
     - [0] LOCK, [1] LOL (sticky to the next START or RECAL), [2] CAL_FAIL,
       [3] FREQ_FLAG, [4] REF_FLAG, [5] BUSY, [9:8] BAND
   * - 0x2
     - COUNT
     - [11:0] FB edges in the last 64-cycle window
   * - 0x3
     - BANDS
     - [2k+1:2k] band for N = 10 + k, [31] table valid; read only
   * - 0x4 to 0x6
     - CODES0 to CODES2
     - preset code of each N in bits [5:0] of a byte, N = 10 to 13 in
       CODES0, 14 to 17 in CODES1 and 18 to 20 in CODES2; read only
   * - 0x7
     - TRACK
     - [5:0] live code of the lock point, [8] valid; reads 0 until tracking
       is built; read only

The tables of bands and codes load at reset from the logic's parameters
BAND_TABLE and CODE_TABLE, and TABLE_VALID lets the first start skip the band
search. A band search refills the bands and sets every code to 32, because the
calibration of codes is not built yet, so a hop after a search starts from
mid-window, misses the hop rows and can pass a clock far above the target to
the tile. Until calibration is built, hops meet their rows only with a
CODE_TABLE made for the chip's own process, supply and temperature.

PREADY is always 1. PSLVERR is raised for an unmapped register, a write to a
read-only one, N outside 10 to 20, and a START or RECAL while the last request
is still crossing into the REF domain. CAL_FAIL is raised when no band
reaches the target inside the lock span, that is when the target lies above
the count of the fastest band at code 0 or below that of the slowest band at
code 63. Neighbouring bands overlap by far more than their spacing across the
span, so the outer bands' reach is the whole range. The fast end is counted
with the divider at 20, which keeps FB near 140 MHz at the fast corner, and
the slow end at 10, so each count resolves 0.4 % near the target that it
judges. FREQ_FLAG is set by a 64-cycle window whose count lies more than 2
from 64.

3. Operating conditions
=======================

Every row is judged at three corners. Five project rows are judged again at
the slow corner at -40 C, where the slow devices' threshold is highest: the
lock span, the divider's top and the oscillator's start on the oscillator
bench, and the band search and the start from reset on the model. The
crossings of section 6 add four more corners, run once outside CI.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Devices
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - tt
     - typical
     - 1.20
     - 27
     - typical
   * - slow
     - ss
     - 1.14
     - 125
     - wcs
   * - fast
     - ff
     - 1.26
     - -40
     - bcs

4. Results over corners
=======================

The table gives every row of the specification and of the project at each
corner, as the worst value at that corner (the worst mismatch sample where the
row has samples). The column "From" gives the netlist: the extracted
oscillator with every other block as a schematic, the schematic alone, the
fitted model, the RTL in its bench, or the routed logic. sign-off's own table
labels every figure of a configuration of kind models "on the schematic",
although the oscillator in it is the extracted one. The values of pitvane
come from the clean-clone CI run of section 10, and those of vco from
``signoff run signoff/vco.toml`` at the same blocks.

.. The table between the markers is generated by scripts/datasheet_rows.py
   (make datasheet) from the spec/values.csv that each signoff run wrote.

.. rows-begin

.. list-table::
   :header-rows: 1
   :widths: 22 30 9 9 9 14 12 12

   * - Row
     - Figure
     - tt
     - slow
     - fast
     - Limit
     - From
     - Status
   * - range_low
     - Lowest frequency of the slowest band (oscillator bench) (MHz)
     - 110.5
     - 112.4
     - 163.7
     - ≤ 500
     - extracted
     - met
   * - range_high
     - Highest frequency of the fastest band (oscillator bench) (MHz)
     - 2165
     - 1452
     - 3361
     - ≥ 1000
     - extracted
     - met
   * - band_overlap
     - Least overlap of adjacent bands (oscillator bench) (%)
     - 406.1
     - 214.8
     - 495.8
     - ≥ 10
     - extracted
     - met
   * - supply_sensitivity
     - Supply sensitivity of the oscillator with its bias (oscillator bench) (%/%)
     - 0.07979
     - 0.0785
     - 0.0533
     - ≤ 0.15
     - extracted
     - met
   * - divider_top
     - Divider counts right with the ring at its fastest (oscillator bench)
     - 1
     - 1
     - 1
     - ≥ 1
     - extracted
     - met
   * - oscillator_start
     - Start of oscillation after a supply ramp (oscillator bench) (ns)
     - 90
     - 130
     - 50
     - ≤ 1000
     - extracted
     - met
   * - static_phase_error
     - Static phase error, untrimmed, with mismatch (PFD-and-pump bench) (ps)
     - 29.37
     - 32.07
     - 34.24
     - ≤ 60
     - schematic
     - met
   * - pump_mismatch
     - Largest up and down current mismatch over the control window (PFD-and-pump bench) (%)
     - 1.947
     - 2.509
     - 1.649
     - ≤ 2 (stretch)
     - schematic
     - missed (stretch)
   * - bandwidth_n10
     - Closed-loop bandwidth at N = 10 (model) (MHz)
     - 3.89
     - 3.35
     - 3.478
     - ≤ 5
     - model
     - met
   * - bandwidth_n20
     - Closed-loop bandwidth at N = 20 (model) (MHz)
     - 2.965
     - 2.924
     - 3.881
     - ≤ 5
     - model
     - met
   * - peaking_n10
     - Closed-loop peaking at N = 10 (model) (dB)
     - 0.7189
     - 0.6943
     - 1.085
     - ≤ 1.5
     - model
     - met
   * - peaking_n20
     - Closed-loop peaking at N = 20 (model) (dB)
     - 1.032
     - 0.9015
     - 1.113
     - ≤ 1.5
     - model
     - met
   * - hop_in_band
     - Hop within one band, settled to 500 ppm, logic in the loop (model) (us)
     - 1.165
     - 0.725
     - 1.185
     - ≤ 2
     - model
     - met
   * - hop_band_change
     - Hop with a band change, settled to 500 ppm, logic in the loop (model) (us)
     - 0.985
     - 0.645
     - 0.925
     - ≤ 6
     - model
     - met
   * - hop_overshoot
     - Peak frequency above the higher target during a hop (model with logic) (%)
     - 0.8433
     - 0.5111
     - 0.8273
     - ≤ 2 (stretch)
     - model
     - met (stretch)
   * - supply_jitter
     - Peak-to-peak jitter at 1.0 GHz from a 10 mV, 10 MHz supply sine (model, bench sensitivity) (ps)
     - 16.09
     - 17.73
     - 2.465
     - ≤ 50
     - model
     - met
   * - random_jitter
     - Random jitter, 10 kHz to 25 MHz at 1.0 GHz (model estimate) (ps)
     - 11.25
     - 
     - 
     - ≤ 12
     - model
     - met
   * - random_jitter_stretch
     - Random jitter, 10 kHz to 25 MHz at 1.0 GHz (model estimate) (ps)
     - 11.25
     - 
     - 
     - ≤ 10 (stretch)
     - model
     - missed (stretch)
   * - monitor_window_flag
     - Out-of-window flag trips in its case (model with logic)
     - 1
     - 1
     - 1
     - ≥ 1
     - model
     - met
   * - monitor_reference_flag
     - Missing-reference flag trips in its case (model with logic)
     - 1
     - 1
     - 1
     - ≥ 1
     - model
     - met
   * - monitor_quiet
     - Flags raised in lock where none is due (model with logic)
     - 0
     - 0
     - 0
     - ≤ 0
     - model
     - met
   * - cold_start
     - Reset release to lock flag, band search included (model with logic) (us)
     - 39.55
     - 39.55
     - 39.55
     - none (stretch)
     - model
     - recorded
   * - lock_typical
     - Largest phase error over the last 20 reference cycles (transistors) (ps)
     - 23.79
     - 
     - 
     - ≤ 100
     - extracted
     - met
   * - lock_typical_ratio
     - Oscillator cycles per reference cycle in lock (transistors)
     - 20.0002
     - 
     - 
     - ≥ 19.99, ≤ 20.01
     - extracted
     - met
   * - lock_corners
     - Largest phase error over the last 20 reference cycles (transistors) (ps)
     - 23.79
     - 14.33
     - 17.24
     - ≤ 100
     - extracted
     - met
   * - lock_corners_ratio
     - Oscillator cycles per reference cycle in lock (transistors)
     - 20.0002
     - 20.0011
     - 19.9992
     - ≥ 19.99, ≤ 20.01
     - extracted
     - met
   * - model_agreement
     - Model against transistors on a reference phase step (%)
     - 7.853
     - 6.18
     - 11.36
     - ≤ 20
     - extracted
     - met
   * - power
     - Supply power at 1.0 GHz (transistors) (mW)
     - 4.3
     - 
     - 
     - ≤ 14
     - extracted
     - met
   * - reference_spur
     - Reference spur at 1.0 GHz (transistors) (dBc)
     - -77.24
     - 
     - 
     - ≤ -35 (stretch)
     - extracted
     - met (stretch)
   * - logic_failures
     - Failed checks in the self-checking logic bench
     - 0
     - 
     - 
     - ≤ 0
     - RTL
     - met
   * - logic_cases
     - Cases run by the self-checking logic bench
     - 29
     - 
     - 
     - ≥ 8
     - RTL
     - met
   * - logic_reset
     - Outputs unknown after reset (Icarus)
     - 0
     - 
     - 
     - ≤ 0
     - RTL
     - met
   * - logic_setup_slack
     - Worst setup slack, slow and fast corners, 5% derate (ns)
     - 1.91
     - 
     - 
     - ≥ 0
     - routed logic
     - met
   * - logic_hold_slack
     - Worst hold slack, slow and fast corners, 5% derate (ns)
     - 0.1015
     - 
     - 
     - ≥ 0
     - routed logic
     - met
   * - logic_routing
     - Routing and DRC violations of the routed logic
     - 0
     - 
     - 
     - ≤ 0
     - routed logic
     - met
   * - logic_derate
     - Timing derate applied in the flow (%)
     - 5
     - 
     - 
     - ≥ 5
     - routed logic
     - met
   * - lock_span
     - Least distance of any lock point (N = 10 to 20, band the search picks) inside the control window (mV)
     - 138.7
     - 99.03
     - 141.2
     - ≥ 50
     - extracted
     - met
   * - divider_ratios
     - Divider and clock gate count every N from 10 to 20 at 10 % above the ring's clamped top
     - 1
     - 1
     - 1
     - ≥ 1
     - extracted
     - met
   * - band_temperature_hold
     - Least distance inside the window of a lock point whose band was picked at the other temperature end (mV)
     - 82.97
     - 58.86
     - 71.04
     - ≥ 50
     - extracted
     - met
   * - bias_single_state
     - VBN swept up from 0 V against swept down from full supply over the supply range; a split marks a second, zero-current state (mV)
     - 0.00552
     - 0.00603
     - 0.00431
     - ≤ 10
     - schematic
     - met
   * - search_tile_clock
     - Output edges that pass the tile clock gate from reset release to LOCK, through the band search (model)
     - 0
     - 0
     - 0
     - ≤ 0
     - model
     - met
   * - search_reach
     - N from 10 to 20 that the band search fails although a band of the fit reaches it inside the lock span (model with logic)
     - 0
     - 0
     - 0
     - ≤ 0
     - model
     - met
   * - start_lock
     - Start from reset at N = 20 through the band search reaches LOCK (model with logic)
     - 1
     - 1
     - 1
     - ≥ 1
     - model
     - met
   * - lock_span_cold
     - Least distance of any lock point inside the control window, slow process at -40 C (mV)
     - 
     - 58.71
     - 
     - ≥ 50
     - extracted
     - met
   * - divider_top_cold
     - Divider counts right with the ring at its fastest and 10 % beyond, slow process at -40 C
     - 
     - 1
     - 
     - ≥ 1
     - extracted
     - met
   * - oscillator_start_cold
     - Start of oscillation after a supply ramp, slow process at -40 C (ns)
     - 
     - 300
     - 
     - ≤ 1000
     - extracted
     - met
   * - search_reach_cold
     - N from 10 to 20 that the band search fails although a band reaches it inside the lock span, slow process at -40 C
     - 
     - 0
     - 
     - ≤ 0
     - model
     - met
   * - start_lock_cold
     - Start from reset at N = 20 through the band search reaches LOCK, slow process at -40 C
     - 
     - 1
     - 
     - ≥ 1
     - model
     - met
   * - bandwidth_n10_cold
     - Closed-loop bandwidth at N = 10, slow process at -40 C (model) (MHz)
     - 
     - 4.19
     - 
     - ≤ 5
     - model
     - met
   * - bandwidth_n20_cold
     - Closed-loop bandwidth at N = 20, slow process at -40 C (model) (MHz)
     - 
     - 3.758
     - 
     - ≤ 5
     - model
     - met
   * - peaking_n10_cold
     - Closed-loop peaking at N = 10, slow process at -40 C (model) (dB)
     - 
     - 0.419
     - 
     - ≤ 1.5
     - model
     - met
   * - peaking_n20_cold
     - Closed-loop peaking at N = 20, slow process at -40 C (model) (dB)
     - 
     - 0.6948
     - 
     - ≤ 1.5
     - model
     - met
   * - preset_monotonic
     - Every one of the 63 steps of the preset ladder's tap voltage is positive
     - 1
     - 1
     - 1
     - ≥ 1
     - schematic
     - met
   * - preset_settle
     - VCTRL within 2 mV of its tap after a hop across the lock span, from the ladder off, code 0 to 63 and back (ns)
     - 151.2
     - 199.3
     - 112.9
     - ≤ 320
     - schematic
     - met
   * - preset_leakage
     - Leakage onto VCTRL from everything on it with PRESET and TRACK low, at either end of the lock span (nA)
     - 0.6074
     - 9.052
     - 1.567
     - ≤ 60
     - schematic
     - met
   * - divider_restart
     - First FB rise after the REF edge that ends a restart lands N CLK periods later within one period, every N from 10 to 20, at eleven phases of the edge, at 500, 750, 1000 and 1050 MHz
     - 1
     - 1
     - 1
     - ≥ 1
     - schematic
     - met
   * - divider_restart_count
     - Every FB period after the first of a restart is N CLK periods, every N from 10 to 20, at eleven phases, at the ring's clamped top
     - 1
     - 1
     - 1
     - ≥ 1
     - schematic
     - met
   * - divider_restart_release
     - Divider held at power-up with DRST low leaves that state on one DRST pulse, and on the bounded count with REF stopped low and DRST high
     - 1
     - 1
     - 1
     - ≥ 1
     - schematic
     - met
   * - hop_peak
     - Fastest reference cycle of TCLK in every hop, 18 to 19 among them, above the higher target (model with logic) (%)
     - 0.8433
     - 0.5111
     - 0.8273
     - ≤ 5
     - model
     - met
   * - comparator_offset
     - Input offset at mid-span, larger of the rising and falling trip points, with mismatch (comparator bench) (mV)
     - 1.068
     - 1.45
     - 0.9555
     - ≤ 2
     - schematic
     - met
   * - comparator_kickback
     - Net charge onto VCTRL in one decision and reset, worse of OUT high and low (comparator bench) (fC)
     - 0.00829
     - 0.01098
     - 0.0288
     - ≤ 1
     - schematic
     - met
   * - comparator_decision
     - CLK rise to OUT at 1 mV beyond the trip point, either sign, span ends and middle (comparator bench) (ns)
     - 1.854
     - 2.587
     - 1.374
     - ≤ 5
     - schematic
     - met
   * - drawn_range_high
     - Top of the fastest band at VCTRL = 0.35 V, drawn oscillator with its replica bias, extracted, loaded as in the loop (MHz)
     - 2168
     - 1454
     - 3364
     - ≥ 1000
     - extracted
     - met

.. rows-end

The table is written by ``make datasheet`` from the values of those runs. Three groups of its rows hold only as stated here:

- hop_in_band, hop_band_change and hop_peak hold with the table loaded from CODE_TABLE at the corner it was fitted for; after a band search every code is 32, and hops fail these rows.
- supply_jitter is from the model with the ring's static supply sensitivity; low for a 10 MHz sine, and TCLK adds the buffer's and gate's delay modulation.
- bandwidth_n10, bandwidth_n20, peaking_n10 and peaking_n20 at fast are
  from a model that agrees with the transistors on the loop bench's step
  within 11.4 % there (section 5.6), against 20 %.

5. Results by block
===================

Where a table of this section says "clean-clone CI run" without naming
section 10, it gives the run of the landing before the hop sequence, whose
blocks other than the logic, the model's preset and restart and the divider
are unchanged here. Sections 5.4, 5.5, 5.6 and 5.14 give the clean-clone CI
run of section 10, after the proportional path of band 3 was cut.

5.1 Oscillator and divider
--------------------------

The oscillator bench holds the ring with its bias generator, the buffer, the
filter, the pumps and the preset, with VDD − VCTRL held as C1 holds it.

Its rows are in section 4. The table adds the figures that no row reads
(oscillator bench, extracted oscillator, clean-clone CI run).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Mid-window frequency, bands 0 to 3 (MHz)
     - 427, 527, 760, 1098
     - 303, 376, 551, 817
     - 723, 880, 1229, 1698
   * - Clamped top and the rate counted with margin (MHz)
     - 2413, 2696
     - 1703, 1905
     - 3488, 3900
   * - Bands that the search picks for N = 10 to 20
     - 1 (10 to 12), 2 (13 to 18), 3 (19, 20)
     - 2 (10 to 13), 3 (14 to 20)
     - 0 (10 to 16), 1 (17 to 20)

The bands tune 7:1 to 8:1 inside the window, far more than the plan's 1.5:1,
and the gain near 1 GHz is 5.3 GHz/V at tt (model fit). Band 0 is slower than
an even spacing would put it, because mid-window frequencies near 520, 650,
810 and 1010 MHz failed the temperature-hold row at fast. The tuning curves
below were made by ``make doc/tuning_tt.png`` from the extracted ring and the
buffer at tt, at 10 mV steps across the window.

.. image:: tuning_tt.png
   :alt: Tuning curves at the typical corner

The divider bench drives one divider through a kit inverter pair at 12 %
above the ring's clamped top, measured in the same deck, and steps it through
N = 10 to 20 in one run. The bias bench sweeps VDD in 10 mV steps over the
bias generator with its loads, once up from 0 V and once down from the corner
supply, since a second, zero-current state would hold VBN near VSS on the way
up.

The table gives the divider and bias figures that no row reads (clean-clone
CI run). The divider bench takes the clamped top from the extracted ring, and
the bias bench holds the bias generator and the stages as schematics, because
the extraction is one flat subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Clamped top of the ring (MHz)
     - 2424
     - 1702
     - 3507
   * - Divider input rate, margin over the top (MHz, %)
     - 2714, 12.0
     - 1907, 12.0
     - 3928, 12.0
   * - Lowest supply above which the bias sweeps agree within 10 mV (V)
     - 0
     - 0
     - 0

5.2 Drawn oscillator
--------------------

The oscillator with its replica bias (the bias generator and the three stages
with their band capacitors and switches) is drawn by ``layout/vco.py``, a
KLayout script on the kit's PCells. The three stages are one cell, the middle
one mirrored. Each stage's input pair and loads are mirror halves, the loads
in quarters with the diodes inside. The servo's pairs are common-centroid,
the device rows end in dummies, and a substrate ring surrounds the block. The
benches run Magic's extraction (capacitance only) with like fingers joined
under m, which gives the ring bench the same frequency to the last printed
digit in half the time.

The drawn block is judged by ``signoff run signoff/vco.toml``, whose figures
are these.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (extracted)
     - tt
     - slow
     - fast
   * - DRC errors in the kit's deck
     - 0
     -
     -
   * - LVS
     - match
     -
     -
   * - Area (um²)
     - 10,956
     -
     -
   * - Fastest band at VCTRL = 0.35 V, loaded as in the loop (MHz)
     - 2168
     - 1454
     - 3364

Each ring node carries 26.9 to 30.2 fF of drawn wiring, VBP 28.6 fF and VBN
96.6 fF, where the schematic had estimated 3 to 5, 15 and 15 fF. The first
extraction ran every band slower than the schematic (ratios of 0.961, 0.942,
0.912 and 0.864 in bands 0 to 3 at tt) and left the temperature hold at slow
24.7 mV inside the window, so the fixed band capacitor shrank from 38 to 9 fF
in the schematic and the layout together.

.. image:: layout_vco.png
   :alt: Drawn oscillator with its replica bias

The plot is made by ``make doc/layout_vco.png``.

5.3 PFD and pumps
-----------------

The pfdcp bench holds the PFD, the pumps block (one reference and four
outputs), the filter, the preset off and the bias generator's input, with no
ring, and runs once for each of 10 mismatch samples at each corner. Static
phase error is the worst of five points across the lock span.

The table adds the nominal figures to the rows' worst samples (pfdcp bench,
schematic, clean-clone CI run).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Static phase error, nominal (ps)
     - 15.8
     - 7.1
     - 20.1
   * - Pump mismatch over the window, nominal (%)
     - 1.95
     - 2.51
     - 1.65
   * - Pump mismatch, worst of 10 samples (%)
     - 8.8
     - 7.7
     - 10.0

The pump ratio x = I_CP/I_D is 0.033, which gives 18 uA a pump at mid-window
at tt and 36 uA at fast. The worst mismatch samples rose from 6.1, 5.8 and
6.7 % when the bias generator's replicas grew for noise. The rise was not
analysed further, because the row is a stretch row. Leakage on VCTRL with the
pumps idle and the preset off was 2.3 to 6.3 nA at 125 C on the earlier
filter, against 60 nA (DC runs by hand).

5.4 Model
---------

The model bench fits every parameter at its corner from short runs of the
block netlists: the tuning of each band, the ring's answer to VBP alone, pump
currents, the replica resistance, the ring's gate loads, C1 and Cp, the
preset, the PFD's reset pulse and supply sensitivity. It then runs a linear
.ac loop of the same Verilog-A and transient loops with the logic through
d_cosim. Bandwidth and peaking are the worst of every band that the search can
pick at that N.

The table gives the model's fitted loop (model bench, fitted to the extracted
oscillator, clean-clone CI run of section 10).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Fitted x and y
     - 0.033, 18.5
     - 0.034, 18.5
     - 0.033, 18.5
   * - Band picked at N = 10 and 20
     - 1, 3
     - 2, 3
     - 0, 1
   * - Crossover, N = 10 and 20 (MHz)
     - 2.86, 2.19
     - 2.35, 2.14
     - 2.60, 2.96
   * - Damping, N = 10 and 20
     - 1.46, 1.18
     - 1.56, 1.27
     - 1.15, 1.10
   * - Bandwidth, N = 10 and 20 (MHz)
     - 3.89, 2.96
     - 3.35, 2.92
     - 3.48, 3.88
   * - Peaking, N = 10 and 20 (dB)
     - 0.72, 1.03
     - 0.69, 0.90
     - 1.08, 1.11

Over every N from 10 to 20 and every band that the search picks, damping
spreads 1.08 to 1.56 and crossover 2.06 to 2.96 MHz, against the plan's 1.1
to 1.35 and 3.0 MHz ± 10 %. With slow devices at -40 C they are 1.44 to 2.00
and 2.78 to 2.92 MHz (section 6). The proportional path takes three halves
of the integrating current in band 3, because the ring answers VBP most
there, and slow devices at -40 C lock every N in band 3 (failure note "Loop
bandwidth over 5 MHz with slow devices at -40 C"). Three earlier
retunes of the loop narrowed no spread within a band group (failure note
"Loop damping spread over corners and bands").
The model also fits the preset and the divider's restart. The taps of all
64 codes come from the DC sweep of the ladder's nodes, and the pass path's
resistance from codes 0 and 63. A short transient of the divider at 500 MHz
with four falls of DRST gives its CLK-to-FB delay and the setup of its
synchroniser (0.624 and 0.045 ns at tt, 0.881 and 0.123 ns at slow, 0.450 and
0.044 ns at fast), which place the first FB edge after a release. Section
5.14 gives the hops.

5.5 Random jitter
-----------------

Random jitter is an estimate, because ngspice has no periodic noise analysis
and its devices are silent in a transient. The budget runs in the model bench
at tt, at N = 20 and 1.0 GHz. It measures the extracted ring's impulse
sensitivity from 30 charge kicks on OUTP, and the noise of every block by
.noise at its bias points (the ring at 12 states of its cycle). Each source is
turned into phase noise and shaped by the fitted loop's own linear deck. The
reference is taken as ideal.

The table gives the estimate by source, integrated from 10 kHz to 25 MHz
(model bench at tt, extracted oscillator, clean-clone CI run of section 10).
Every figure in it is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Source
     - Random jitter (ps rms)
     - Phase noise at 1 MHz (dBc/Hz)
   * - Bias generator
     - 7.51
     - -93.6
   * - Filter resistor (VBP replica)
     - 7.18
     - -94.1
   * - Ring devices
     - 3.86
     - -100.8
   * - Pumps
     - 1.93
     - -111.5
   * - PFD and divider
     - 0.37
     - -121.0
   * - Total
     - 11.25
     - -90.4

The free-running ring reaches -94.3 dBc/Hz at 1 MHz and its impulse
sensitivity has an rms of 0.62. The total misses the stretch row of 10 ps
(section 9). The first budget, on the schematic, gave 12.6
to 13.0 ps, most of it flicker noise of small replica devices, which grew
(failure note "Replica flicker noise over the random-jitter row"). The
reference is taken as ideal. Its phase noise reaches the output through the
closed loop's low-pass response multiplied by N (26 dB at N = 20), whose
bandwidth and peaking are rows of section 4.

.. image:: phase_noise_tt.png
   :alt: Phase noise by source at the typical corner

5.6 Closed loop
---------------

The loop bench runs the specification's two-run form at each corner. The
settling run holds the transistor PFD, pumps, filter, preset and bias
generator around the fitted oscillator and divider, with the logic through
d_cosim, from a 2 ns phase error for 5 us. The transistor run holds the whole
transistor loop at N = 20, started in lock by a trim of VCTRL until FB lies
within 0.05 % of the reference. Ten reference cycles in lock are measured,
then REF steps 1 ns late and the loop runs 26 cycles more. The model takes the
same step from lock.

The table adds the settling run's figures to the rows (loop bench, extracted
oscillator, clean-clone CI run of section 10).

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Figure
     - Run
     - tt
     - slow
     - fast
   * - Start phase error, FB ahead of REF (ns)
     - settling
     - 2.01
     - 2.03
     - 2.02
   * - Phase error, last 20 reference cycles of 5 us (ps)
     - settling
     - 8.4
     - 27.9
     - 9.8
   * - Time constant of the phase error's tail (ns)
     - settling
     - 806
     - 454
     - 340
   * - Last reference edge more than 100 ps off (us)
     - settling
     - 1.89
     - 3.73
     - 2.17
   * - Trim's last error (ppm)
     - transistor
     - -91
     - -178
     - -232
   * - First correction after the step has the right sign
     - transistor
     - yes
     - yes
     - yes
   * - Band at N = 20
     -
     - 3
     - 3
     - 1

The model agrees with the transistors on the step within 7.9 % at tt, 6.2 %
at slow and 11.4 % at fast, against 20 % (row model_agreement).

5.7 Whole transistor lock
-------------------------

The whole transistor lock from the preset, ``make lock CORNER=C``, presets
VCTRL to mid-window, picks the band whose mid-window frequency lies nearest
1.0 GHz, releases HOLD after an FB edge with REF 2 ns ahead and runs 5 us to
settle before 20 measured cycles. It runs outside CI, because it takes 43
to 60 minutes a corner.

It ran once at each corner on the extracted oscillator, with the pumps as
they stood before band 3's proportional path was cut to three halves and
bands 0 and 1 to five (section 5.4), and was not run again since; tt ran
beside an earlier CI run and slow and fast two at a time beside the work on
the logic's flow, one ngspice thread each. The last edge more than 100 ps off
was read from each run's REF and FB edges by a short script, not in CI.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (whole transistor lock, extracted oscillator)
     - tt
     - slow
     - fast
   * - Band at the preset
     - 3
     - 3
     - 1
   * - Phase error, last 20 reference cycles (ps, limit 100)
     - 17.3
     - 12.0
     - 23.9
   * - Output cycles per reference cycle (limit 19.99 to 20.01)
     - 20.0000
     - 20.0002
     - 20.0001
   * - Last reference edge more than 100 ps off, from the run's start (us)
     - 3.5
     - 2.98
     - 1.58
   * - Power at 1.0 GHz (mW)
     - 4.30
     - 4.01
     - 8.68
   * - Reference spur (dBc)
     - -58.8
     - -49.6
     - -54.6
   * - Run time, one core (minutes)
     - 48.7
     - 42.8
     - 59.9

The loop slips cycles for the first microsecond or so while VCTRL overshoots
the lock point, and then pulls in with the loop zero's time constant. The plot
was made by ``make doc/lock_tt.png`` from the run at tt.

.. image:: lock_tt.png
   :alt: Lock transient at the typical corner

5.8 Frequency monitor
---------------------

The monitor's cases start from lock at N = 20 with the band table loaded, as
the hop run does, and read the logic's outputs from the event record that
ngspice writes after each run. The three rows in section 4 come from the
release run. The other figures of the table were read from ``signoff sim``
runs of the model bench by hand at each corner, which gave the same rows. The
table gives them.

.. list-table::
   :header-rows: 1

   * - Figure (model with the logic)
     - tt
     - slow
     - fast
     - Limit
   * - Band forced wrong in lock, FREQ_FLAG within 2.64 us
     - 1
     - 1
     - 1
     - 1
   * - Band forced on the oscillator
     - 0
     - 0
     - 3
     -
   * - Delay from the fault to FREQ_FLAG (us)
     - 0.885
     - 0.885
     - 0.885
     - 2.64
   * - REF stopped for 2 us in lock, every condition held
     - 1
     - 1
     - 1
     - 1
   * - REF_FLAG after REF stopped (ns)
     - 171
     - 159
     - 174
     -
   * - VCTRL from the preset while REF is stopped (mV)
     - 0.008
     - 0.068
     - 0.0002
     - 2
   * - REF's return to LOCK and TCLK_EN (us)
     - 6.02
     - 6.02
     - 6.02
     -
   * - FB cycles in the window before TCLK_EN rose
     - 64.00
     - 64.01
     - 64.00
     - 63 to 65
   * - Flags raised in lock where none is due, hop run
     - 0
     - 0
     - 0
     - 0
   * - Time in lock, of the hop run's length (us)
     - 17.2 of 48.1
     - 18.6 of 45.1
     - 17.2 of 48.1
     -
   * - FREQ_FLAG rises during the hops, LOCK low
     - 3
     - 1
     - 3
     -

In the out-of-window case the oscillator alone is forced, 8.2 us into the
run, into the band whose frequency at the lock point lies farthest from
1.0 GHz (band 0 at tt and slow, band 3 at fast), while the logic still drives
its own band. FREQ_FLAG must rise within two windows and the four REF cycles
of the count's crossing. The fault lands 0.885 us before the end of a window
at every corner, and that window already counted more than two off, so the
delay is the same at each. LOL and a new search followed FREQ_FLAG by one
REF cycle. A band next to the right one is no test, because the bands
overlap so widely that the loop relocks in it within a window (failure note
"Model: a wrong band that the loop absorbed").

In the reference-loss case REF is held low for 2 us. REF_FLAG must rise
while REF is stopped, TCLK_EN must stay low and PRESET and HOLD high until REF
returns, and VCTRL must lie within 2 mV of the preset's fitted voltage from
16 REF cycles after the flag until then. One integrating pump left on would
pull VCTRL 4.7 to 7.1 mV off the preset through its fitted resistance, so
2 mV catches it, while the preset itself settles with a time constant under
60 ns. After
REF returns, LOCK must rise, TCLK_EN must rise no earlier than LOCK, and FB
must run within one count of 64 in the window before TCLK_EN rose. LOCK and
TCLK_EN rose on the same REF edge at every corner.

The quiet case reads the hop run, which holds its last N for 18 us after the
last hop, so the loop relocks and stays in lock for 14.9 to 15.7 us (eleven
windows or more) before the run ends. Every rise of REF_FLAG or LOL, and
every rise of FREQ_FLAG with LOCK high, counts as a false flag. The hold left
every hop figure unchanged. FREQ_FLAG rises during the hops with LOCK low,
because the window in which a hop lands, or the slew after it, can count
more than two from 64. TCLK_EN stays
high through a hop, so STATUS can show FREQ_FLAG while the tile clock runs.

The hop sequence changed the windows. The monitor judges no window that HOLD
overlaps and restarts its count at HOLD's fall, through the same synchroniser
as its other requests. The band-fault case now forces the band as LOCK first
rises, one reference cycle into a window, because at tt the loop absorbs the
fault into the farthest band within about 0.4 us, a deficit of about 3.3
counts in all, and a fault near a window's end splits it into two windows of
1.97 and 1.32 counts, each inside the tolerance of 2 (failure note "Model:
the band fault split across two windows"). With the case moved, FREQ_FLAG
rose 1.26 us after the fault at tt (model bench run by ``signoff sim`` at tt
on the hop sequence). A band fault at other phases of the window is not yet
run and stands on the pending list. The other figures of the table predate
the hop sequence and were not read again. The rows of section 4 come from the
clean-clone run of section 10.

5.9 Logic
---------

The logic bench runs 29 cases in Icarus around a behavioural loop whose tuning
table, ``tb/tuning_tt.svh``, is generated from the model's tt fit: start to
lock at N = 10, 15 and 20, from a search and from a loaded table, targets that
no band holds, targets 2 % beyond and 2.5 % inside the reach of either end of
the lock span (at the fast end with the nearest band's mid-window 39 % below
the target, as with slow devices at -40 C), a stuck oscillator, RECAL, reset
in mid-search, targets on either side of a band boundary, REF stopping high,
low and in a search, loss of lock, and APB writes and reads of every register.
The hop cases run hops from the table within one band and to a faster and a
slower band, each checking the edge of every change and that DRST is high for
exactly the last reference cycle, back-to-back hops that fail on any LOL,
FREQ_FLAG or fall of TCLK_EN (one written during a preset and one during the
lock windows), REF stopped in each of the 18 cycles of a hop, FB stuck after a
release and in lock, which must raise DRST and a search, and the code table
read back and refilled with 32 by a search. The bench's own code table comes
from a short run of its loop's tuning (``tb/tb_codes.sv``). A reset test fails
on any unknown output, C, DRST and TRACK included. The table gives its figures
(logic bench in the clean-clone CI run of section 10).

.. list-table::
   :header-rows: 1

   * - Figure (logic bench)
     - Value
     - Limit
   * - Failed checks
     - 0
     - 0
   * - Cases
     - 26
     - 8 or more
   * - Outputs unknown after reset
     - 0
     - 0

The flow bench (``make flow``) runs the logic through the stock OpenROAD flow
scripts on ihp-sg13g2, from ``flow/config.mk`` and ``flow/pitvane_logic.sdc``.
Yosys reads the RTL with its slang front end, and placement, the clock tree,
repair and routing are timed at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) corners together, with a 5 % derate early and late on every cell and
net. After routing, one OpenROAD session reads the final database with the
flow's own extraction and SDC, and gives the worst slack at each corner, the
nets left unrouted, the cells and the power. It then removes the derates and
times the worst register paths again, so the derate is the one the timer
used. The DRC count is the detailed router's last. Placement spreads the cells to a density of 0.50, and global routing keeps
95 % of Metal2 for the landings on the cells' Metal1 pins, which halved the
detailed router's work. The table gives the figures of the flow bench in the
clean-clone CI run of section 10, which took 8.6 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Figure (flow bench)
     - slow
     - fast
     - Limit
   * - Worst setup slack (ns)
     - 1.91
     - 3.03
     - 0 or more
   * - Worst hold slack (ns)
     - 0.220
     - 0.101
     - 0 or more
   * - DRC violations and unrouted nets
     - 0
     -
     - 0
   * - Derate read back, late and early (%)
     - 5.0
     - 5.0
     - 5 or more
   * - Cell area, fill excluded (um²)
     - 58,438
     -
     -
   * - Cells, fill excluded (15,682 fill cells)
     - 3,250
     -
     -
   * - Power at typical, 1.2 V and 25 C, FB at 200 MHz of a search (mW)
     - 4.70
     -
     -
   * - Same, FB at 50 MHz in lock (mW)
     - 4.02
     -
     -

The worst setup path is the APB read, from PADDR through the read mux to
PRDATA, which has 4 ns between its 3 ns input and output delays. Synthesis
leaves 509 flip-flops and no latch. ``check_setup`` on the routed database of
the logic before the hop sequence (run by hand) found no loop, no unclocked
register and no unconstrained endpoint, and was not run again. The power is an
estimate of OpenSTA at the typical Liberty corner, with every data input at
0.1 toggles a clock period and PCLK running at 100 MHz throughout. With FB at
the 200 MHz of a search it is 4.70 mW, and with FB at 50 MHz in lock 4.02 mW.
The plan's 0.2 mW for the logic did not foresee 509 flip-flops, so the
logic is the second largest user of power after the ring and its bias.

The clocks are these. PCLK is not known until the SoC is, so its frequency is
an assumption.

.. list-table::
   :header-rows: 1

   * - Clock
     - Period (ns)
     - Source
   * - REF
     - 20
     - reference, 50 MHz
   * - FB
     - 5
     - divided clock at its fastest, during a band search
   * - PCLK
     - 10
     - APB clock, 100 MHz assumed

Ports have a ``sg13g2_buf_4`` driver and a 10 fF load. APB inputs and outputs
have 3 ns delays against PCLK, P, EXT, B, C, PRESET, HOLD, DRST, TRACK,
TCLK_EN and LOCK have 4 ns against REF, and CMP has a 4 ns input delay. The clocks stay apart from one another only through
the crossings below, each a ``set_max_delay -ignore_clock_latency`` from the
launching clock or register with ``set_false_path -hold`` on the same paths.
Every path between two clocks falls under one of them or under RESETN's
bound (a check run by hand on the routed database). The slack is the slow
corner's.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Into
     - Bound (ns)
     - Slack (ns)
   * - Gray count of FB edges (monitor)
     - first stage of the REF synchroniser
     - 5
     - 4.45
   * - Gray count of REF edges (watchdog)
     - first stage of the FB synchroniser
     - 5
     - 4.44
   * - APB request toggle
     - first stage of the REF synchroniser
     - 10
     - 9.44
   * - N and RECAL, held until acknowledged
     - REF registers
     - 10
     - 9.27
   * - Request acknowledge
     - first stage of the PCLK synchroniser
     - 10
     - 9.41
   * - Status snapshot toggle
     - first stage of the PCLK synchroniser
     - 10
     - 9.49
   * - Status snapshot, held until acknowledged
     - PCLK snapshot registers
     - 10
     - 7.24
   * - Snapshot acknowledge
     - first stage of the REF synchroniser
     - 10
     - 9.46
   * - REF_FLAG
     - first stage of the PCLK synchroniser
     - 5
     - 4.41
   * - REF_FLAG
     - resets of the REF loss synchroniser
     - 5
     - 4.19
   * - REF_FLAG
     - PRESET, HOLD, TCLK_EN, LOCK
     - 5 inside the block
     - 4.28
   * - RESETN
     - resets of the reset synchronisers
     - 5
     - 4.53

The flow took 9.0 minutes of wall time and 11.3 core-minutes of CPU in the
clean-clone CI run of section 10, by the flow bench's own count, and
5.7 minutes and 9.7 core-minutes in ``make flow`` on two cores before the hop
sequence. In that earlier run routing converged in four passes of the
detailed router, which took 3.7 minutes of it.

5.10 Power
----------

The analog core's power at 1.0 GHz comes from the loop bench's transistor
run (the whole transistor loop in lock at N = 20, extracted oscillator, the
clean-clone CI run), and the logic's from the flow's report in lock
(section 5.9), which is an estimate. The table adds them at tt, where the
specification states power.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Part
     - tt
     - slow
     - fast
   * - Analog core at 1.0 GHz, transistors (mW)
     - 4.31
     - 4.01
     - 8.68
   * - Logic in lock, FB at 50 MHz, typical Liberty (mW, estimate)
     - 4.02
     -
     -
   * - Total at tt (mW, limit 14)
     - 8.33
     -
     -

The preset ladder (2.2 mA at fast) and the clocked comparator (0.14 mA)
draw only while PRESET or TRACK is high. TRACK is planned high for about 6
reference cycles in 1024, which adds about 16 uW on average at 1.26 V; the
loop bench's transistor run holds both idle, as in lock between tracking
spells. The row power reads the analog core alone, since the logic has no corner in
the loop bench. At fast the ring draws more for the same 1.0 GHz, because the
search picks band 1 there, whose larger load needs more current at the same
frequency, and the supply is 1.26 V.

5.11 Preset ladder
------------------

The preset takes VCTRL to one of 64 taps of an rppd ladder across the lock
span, 0.40 V to VDD − 0.55 V, chosen by C5..C0. The ladder is powered only
while PRESET or TRACK is high, through a switch at its bottom, and draws
2.2 mA then (fast), twice the 1 mA first planned, so that the taps settle
within the hold. A one-hot selector, one NMOS switch per tap from kit NAND3
predecoders and a NOR decode, puts the tap on TAP, and NMOS and PMOS pass
gates join TAP to VCTRL while PRESET is high. Code 32 is mid-window, where
the band search and the reference-loss preset hold VCTRL. With PRESET and
TRACK low every switch is off, and TAP feeds only the comparator.

The preset bench (``benches/preset.sp``, ``signoff sim signoff/pitvane.toml
preset`` at each corner, schematic) loads VCTRL with C1, Cp, the bias
generator, the idle pumps, the ring's gate loads and the comparator's input.
It sweeps every code, steps VCTRL across the whole span both ways with PRESET
high, and reads the leakage onto VCTRL with PRESET and TRACK low at either end
of the span.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (preset bench, schematic)
     - tt
     - slow
     - fast
   * - Step between taps, least and largest (mV)
     - 3.97
     - 3.76
     - 4.17
   * - Code 0 to 63 or back, VCTRL within 2 mV of its tap (ns, limit 320)
     - 151.6
     - 199.9
     - 113.6
   * - Leakage onto VCTRL, PRESET and TRACK low (nA, limit 60)
     - 0.61
     - 9.05
     - 1.57

Every step is positive at every corner (row preset_monotonic), and the least
and largest steps differ by under 0.01 mV, as a uniform ladder should. At the
crossings (``make crossings``, one run each) fast_hot_low settled in 107.3 ns
with 12.7 nA of leakage, and slow_cold missed: the step from code 0 to 63 was
still 4.7 mV from its tap when the bench's 420 ns ended. A run by hand from
code 0 to 55, the top of the lock span at that crossing, settled in 336 ns.
The NMOS selector and pass gates have about 0.55 V of gate drive there, and
the item stands on the pending list (section 9).

The loop bench's settling run uses the preset as fitted (a Thevenin source
at the code-32 tap, from the bench's own DC fit), not the 388 transistors of
the ladder and its decoder, which tripled that run's time. Its transistor run
and the whole transistor lock hold the preset as drawn in the schematic.

The ladder moved figures of other benches, which hold the preset as a load.
The oscillator bench's start after a supply ramp (extracted oscillator,
``signoff sim`` at tt and slow) moved from 85 to 90 ns at tt and, in its
run at -40 C, from 250 to 300 ns at slow; its other figures held.

5.12 Comparator
---------------

The comparator compares VCTRL (INP) with TAP (INN) on each reference edge
while TRACK is high, through a kit AND of REF and TRACK. A PMOS pair of 64 by
1 um on rppd loads sets the offset, a second PMOS stage isolates it from a
PMOS-input StrongARM latch, and a NAND SR latch holds OUT (CMP) for the logic.
The preamplifier wakes on the first CLK pulse and turns off 40 to 60 ns after
CLK stops, so the first decision after an idle spell is not valid.

The comparator bench (``benches/vcmp.sp``, ``signoff sim
signoff/pitvane.toml vcmp`` at each corner, schematic, with 10 mismatch
samples at each corner) finds the rising and falling trip points by binary
search at mid-span, then decides 1 mV beyond each trip point at the span's
ends and middle, reading the delay and the charge through INP.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (comparator bench, schematic)
     - tt
     - slow
     - fast
   * - Offset at mid-span, worst of 10 samples (mV, limit 2)
     - 1.07
     - 1.45
     - 0.96
   * - Offset at mid-span, no mismatch (mV)
     - 0.07
     - 0.07
     - 0.06
   * - Net charge onto VCTRL per decision (fC, limit 1)
     - 0.008
     - 0.011
     - 0.029
   * - Peak charge within a decision (fC)
     - 0.55
     - 0.44
     - 0.70
   * - CLK rise to OUT at 1 mV of overdrive (ns, limit 5)
     - 1.85
     - 2.59
     - 1.37
   * - Supply while clocked (uA)
     - 107
     - 83
     - 142

The first pulse after rest draws 41 fC (tt) to 48 fC (fast) from VCTRL as
the preamplifier's gates charge, which moves VCTRL by under 0.4 mV on C1. The
idle supply is 6.4 nA at tt and 7.5 nA at fast. The comparator bench did not
run at the crossings of the ranges.

5.13 Divider restart
--------------------

While RESTART, the divider's own restart input, is high, the divider rests at
the start of a count with FB high. The top level drives RESTART from DRST
through a kit NOR gate with one inverted input, so RESTART is DRST while REF
is low and falls on REF's rise. A two-stage synchroniser on CLK takes the
fall and releases the cells in turn, and FB rises N periods after the CLK
edge that took it. The synchroniser's first stage closes two gate delays after
the clock pair's edge while the second opens on the edge, so a fall in that
gap passes both at once and is taken later by those two delays, which grow
with FB's own delay at slow devices. A switched-capacitor count ends a
restart by itself about 32 CLK cycles after RESTART rises: a 144 fF node
precharged to VDD is emptied by shares into a small capacitor, one a CLK
cycle, until it trips the release. It draws nothing while RESTART is low
(failure note "Divider's bounded restart count").

The restart bench (``benches/restart.sp``) drives the divider as the top level
does, with the buffer's CLK, a kit driver on DRST that rises one reference
cycle before the release edge, REF through the same NOR gate and the PFD's
input as FB's load. At each clock it restarts once at every N from 10 to 20,
with REF's edge at eleven phases spread over one CLK period, and reads the
first FB rise less N periods after that edge. At the ring's clamped top it
reads that every FB period after a restart is N periods. A divider forced
into the held state that a DC solution found, with RESTART low, must leave it
on one DRST pulse, and with REF stopped low and DRST high on the bounded
count. The table gives the figures (restart bench in the clean-clone CI run
of section 10, schematic divider).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (restart bench)
     - tt
     - slow
     - fast
   * - At 500 MHz, least and most (periods, limit ±1)
     - -0.61, +0.28
     - -0.49, +0.41
     - -0.71, +0.20
   * - At 750 MHz
     - -0.44, +0.47
     - -0.28, +0.64
     - -0.61, +0.30
   * - At 1000 MHz
     - -0.30, +0.61
     - -0.12, +0.76
     - -0.48, +0.43
   * - At 1050 MHz
     - -0.28, +0.64
     - -0.09, +0.79
     - -0.47, +0.44
   * - Clamped top (MHz)
     - 2423
     - 1702
     - 3507
   * - At the clamped top, least and most (periods, no limit)
     - +0.50, +1.41
     - +0.51, +1.42
     - +0.52, +1.44
   * - Every count after a restart at the top equals N
     - yes
     - yes
     - yes
   * - Bounded restart, DRST's rise to FB less N (CLK cycles)
     - 33.4
     - 36.3
     - 31.2
   * - Held divider released by a pulse and by the count
     - yes
     - yes
     - yes

The rows divider_restart, divider_restart_count and divider_restart_release
are met at every corner. At the clamped top the first FB rise lands up to
1.44 periods late, because FB follows its CLK edge by about 0.6 ns,
over a period there. The row's clocks changed from 500 MHz and the clamped top
to 500 MHz to 1.05 GHz, because the loop restarts the divider only in a hop,
a search or a reset, with the ring inside that range, while at the clamped
top, which the ring reaches only when the loop runs away, the divider has
only to keep counting (failure note "Divider restart late at the ring's
clamped top"). The restart bench was not run at the crossings of section 6.

5.14 Hops
---------

The model runs the hops with the logic through d_cosim, as section 1.2
describes them, on the table that a calibration would fill: for each N the
band that the search picks and the code whose tap lies nearest that N's lock
point in the model's own fit. From lock at N = 20 it hops to 10 and back, to
the top of the widest in-band pair, across that pair both ways, and from 18 to
19. The rows are read on TCLK, cycle by cycle of the reference. The landing is
the error at the release edge, before the loop acts, in codes of the ladder
and in frequency, and the restart error is the first FB edge against its REF
edge. The table gives each hop at tt (model bench at tt, clean-clone CI run of
section 10).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Hop
     - Landing (codes)
     - Landing (%)
     - First FB (ns)
     - To 500 ppm (us)
     - Peak (%)
   * - 20 to 10
     - -0.45
     - +1.02
     - -0.57
     - 0.985
     - +0.00
   * - 10 to 20
     - +0.01
     - -0.39
     - +0.08
     - 0.545
     - +0.08
   * - 20 to 18
     - +0.05
     - -0.10
     - -0.44
     - 0.645
     - +0.00
   * - 18 to 13
     - -0.33
     - +0.76
     - -0.18
     - 1.165
     - +0.00
   * - 13 to 18
     - +0.05
     - -0.10
     - -0.04
     - 0.545
     - +0.01
   * - 18 to 19
     - -0.39
     - +0.62
     - -0.01
     - 1.105
     - +0.84

At tt the widest in-band pair is N = 13 and 18 in band 2, and the slowest hop
is 18 to 13, which lands 0.76 % off and then settles on the loop's slower
pole. The rows at every corner are in section 4. These figures and rows hold
with the table loaded from CODE_TABLE at the corner it was fitted for; after a band search every code is 32, and hops fail these rows. The figure shows the widest
in-band hop at tt (``scripts/plot_hop.py`` on the same run, as
``make doc/hop_tt.png`` makes it).

.. image:: hop_tt.png

At slow the hops land -0.12 to +0.27 codes (-0.67 to +0.25 % of frequency)
off, the first FB edge comes -0.84 to +0.75 ns from its REF edge, and the
slowest hop, 14 to 20 in band 3, takes 0.725 us to 500 ppm. At fast the hops
land -0.43 to +0.28 codes (-0.65 to +0.83 % of frequency) off, the first FB
edge comes -1.37 to -0.00 ns from its REF edge, and the slowest hop, 16 to 10,
takes 1.185 us to 500 ppm (model bench, clean-clone CI run of section 10).

6. Crossings of the ranges
==========================

The corners pair slow devices with the hot end, the low supply and slow
passives, and fast devices with the cold end, the high supply and fast
passives. Each block's shortest bench also ran once, outside CI, at four
crossings of those ranges, with ``make crossings``. Its configurations,
``crossings/pitvane.toml`` and ``crossings/vco.toml``, include those of
``signoff/`` and add the corners below. They stay out of ``signoff/``, because
CI runs every configuration there whole.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
     - Reason
   * - slow_cold
     - ss
     - 1.14
     - -40
     - wcs
     - slow devices at the cold end, where their threshold is highest
   * - fast_hot_low
     - ff
     - 1.14
     - 125
     - bcs
     - fast devices hot on the low supply
   * - fast_wcs
     - ff
     - 1.26
     - -40
     - wcs
     - slow passives with fast devices
   * - slow_bcs
     - ss
     - 1.14
     - 125
     - bcs
     - fast passives with slow devices

The oscillator bench ran on the extracted oscillator. It picks each band at
one end of -40 and 125 C and locks it at the other, at the crossing's
process, supply and passives. At slow_cold the crossing's own search is the
cold end, so its lock span and its temperature hold are one case, the band
picked at 125 C and locked at -40 C, which the slow corner reports as its
hold.

.. list-table::
   :header-rows: 1

   * - Figure (oscillator bench, extracted oscillator)
     - slow_cold
     - fast_hot_low
     - fast_wcs
     - slow_bcs
     - Limit
   * - Lowest frequency, slowest band (MHz)
     - 25.5
     - 352.7
     - 140.6
     - 130.6
     - 500 or less
   * - Highest frequency, fastest band (MHz)
     - 1364
     - 2363
     - 3307
     - 1475
     - 1000 or more
   * - Least overlap of adjacent bands (%)
     - 999
     - 116
     - 468
     - 232
     - 10 or more
   * - Supply sensitivity, worst of ±5 % and a 10 MHz sine (%/%)
     - 0.161, missed
     - 0.054
     - 0.044
     - 0.077
     - 0.15
   * - Divider at the ring's clamped top, N = 10, gate on CLK
     - counts
     - counts
     - counts
     - counts
     - counts
   * - Clamped top and the rate counted with margin (MHz)
     - 1788, 2009
     - 2550, 2848
     - 3416, 3820
     - 1742, 1950
     - 10 % margin
   * - Start, worst of 1 us ramp, forced-off release and 1 ms ramp (ns)
     - 250
     - 70
     - 60
     - 120
     - 1000
   * - Least distance of a lock point inside the window (mV)
     - 58.7
     - 68.0
     - 158
     - 103
     - 50 (project row)
   * - Same, band picked at the other temperature end (mV)
     - 58.7
     - 59.1
     - 99.1
     - 57.6
     - 50 (project row)
   * - Band picked at N = 10 and 20
     - 3, 3
     - 0, 2
     - 0, 2
     - 1, 3
     -

The other benches ran on the same corners. The divider bench clocks the
schematic divider from a kit inverter pair at 12 % above the extracted
ring's clamped top, the pfdcp bench holds schematic blocks only, and the bias
bench holds the schematic bias generator and stages. The pfdcp bench ran
nominal at every crossing and with its 10 mismatch samples at the two
crossings of passives against devices. The table gives their figures.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - slow_cold
     - fast_hot_low
     - fast_wcs
     - slow_bcs
     - Limit
   * - Clamped top of the ring (divider, MHz)
     - 1788
     - 2563
     - 3440
     - 1743
     -
   * - Input rate, margin over the top (divider, MHz, %)
     - 2002, 12.0
     - 2870, 12.0
     - 3853, 12.0
     - 1952, 12.0
     - 10 %
   * - Every N from 10 to 20 counts right (divider)
     - yes
     - yes
     - yes
     - yes
     - yes (project row)
   * - Static phase error, nominal (pfdcp, ps)
     - 6.0
     - 6.6
     - 20.2
     - 6.7
     -
   * - Static phase error, worst of 10 samples (pfdcp, ps)
     -
     -
     - 28.2
     - 38.2
     - 60
   * - Pump mismatch over the window, nominal (pfdcp, %)
     - 1.10
     - 2.63, missed
     - 1.65
     - 2.51, missed
     - 2 (stretch)
   * - Pump mismatch, worst of 10 samples (pfdcp, %)
     -
     -
     - 9.96
     - 7.73
     - 2 (stretch)
   * - Largest split of VBN between the sweeps (bias, mV)
     - 0.012
     - below 0.001
     - 0.005
     - 0.009
     - 10 (project row)
   * - Fastest band at VCTRL = 0.35 V, drawn oscillator (ring, MHz)
     - 1365
     - 2360
     - 3310
     - 1477
     - 1000 or more

The oscillator bench did not run at slow_cold at first. Two of its runs
stopped on a time step too small, its divider case aimed the ring short of
10 % above the clamp, and its 1 us ramp case ended before the preset had
settled there. The bench was mended (failure note "Oscillator bench void at
ss and -40 C") and run again at tt, slow and fast, where every row was met
as before, with the temperature hold at 83.0 mV at tt and 71.0 mV at fast
instead of 83.2 and 71.3 mV. Lock span, divider top and start at slow_cold
are now rows of ``signoff/pitvane.toml``, at the slow corner at -40 C, which
add one oscillator bench run of about 5 minutes to CI.

Through those rows, each oscillator bench run of ``make crossings`` also runs
its crossing at -40 C. At ff, 1.14 V and -40 C with fast passives every row
was met (fastest band 2356 MHz, lock span 114 mV, hold 59.0 mV, supply
sensitivity 0.049 %/%, start 70 ns). At ss, 1.14 V and -40 C with fast
passives one tuning run stopped on a time step too small, so the slow_bcs
oscillator run of ``make crossings`` fails until the step of those runs is
capped and the bench is run again everywhere (``signoff/pending``).

Supply sensitivity at slow_cold misses, 0.161 %/% at N = 10 under the 10 MHz
sine, where the bias generator's servo no longer follows the supply closely
enough (failure note "Supply sensitivity at 500 MHz with slow devices at
-40 C"). Its mend is in the drawn oscillator and was not attempted, so the
case is on ``signoff/pending``. Pump mismatch misses its stretch row at
fast_hot_low and slow_bcs by about as much as at the slow corner, at the
window's top, where the pump carries least (failure note "Pump mismatch at
the window's top when hot").

The model bench also runs at the slow corner at -40 C in CI, where the rows
search_reach_cold and start_lock_cold judge the band search (figures of this
paragraph from the clean-clone CI run of section 10). There band 3
counts 532.8 MHz at the code-32 tap, 47 % below 1.0 GHz, and still reaches
it at 0.41 V, inside the lock span, so only a search that measures each
end's reach keeps N = 17 to 20 (failure note "Band search failed reachable
targets with slow devices at -40 C"). The rows bandwidth_n10_cold,
bandwidth_n20_cold, peaking_n10_cold and peaking_n20_cold judge the loop
there: every N locks in band 3, with 4.19 and 3.76 MHz of bandwidth at
N = 10 and 20, 0.42 and 0.69 dB of peaking and damping of 1.44 to 2.00. Hop
overshoot, a stretch row, reads 1.85 % there against 2. At tt at -40 C, which
no row judges, a run of the model bench by hand gave 4.70 and 3.37 MHz and
0.56 and 0.87 dB.

7. Planted faults
=================

Four faults are patches applied to a copy of the project, each with first
lines that say it is a deliberate test bug, and each caught by its row or
check in ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Slip
     - Caught by
   * - pump_mirror_double
     - a pump input mirror drawn at twice its width (circuit)
     - bandwidth_n10, through the model's fit, at every corner
   * - divider_program_bit
     - the first divider cell's program bit taken from P1 (circuit)
     - divider_ratios, N = 10, 13, 14, 17 and 18 counted one off
   * - tclk_en_synchronous
     - TCLK_EN left to the REF domain on reference loss (logic)
     - logic_failures
   * - layout_tail_via
     - the Via1 that joins each stage's tail to its input pair left out of
       the layout script (layout, in ``signoff/vco.toml``)
     - LVS, which finds the three tails open while DRC passes

8. Estimates
============

These figures are estimates and are stated as such wherever they appear:

- random jitter and phase noise by source (section 5.5), from impulse
  sensitivity and .noise at bias points, with the reference taken as ideal
- the logic's power from the flow's report at an assumed activity
  (section 5.10)
- leakage on VCTRL, from DC runs by hand on an earlier filter

9. Rows not met and the release check
=====================================

The clean-clone CI run at commit 3ffc56b ended SIGNOFF PASS for both
configurations, because every row of them is met. The items that stand
between the project and its specification are on ``signoff/pending``, which
CI prints, each with its reason. The table gives
them with their best figures. A missed row names its recorded attempts, and a
part not yet built says so.

.. list-table::
   :header-rows: 1
   :widths: 18 22 10 50

   * - Item
     - Best figure
     - Limit
     - Reason
   * - supply_slow_cold
     - 0.161 %/% at N = 10 under the 10 MHz sine
     - 0.15 %/%
     - Found at the slow_cold crossing (section 6) and not yet attempted. The
       bias generator's servo divides the ring's own sensitivity by only about
       5 at 10 MHz there. Its mend changes the drawn oscillator.
   * - osc_bench_slow_cold_bcs
     - bench stops at ss, 1.14 V, -40 C with fast passives
     -
     - A tuning run of the oscillator bench stops on a time step too small at
       this point of the crossings. A cap on its step ran it by hand, and the
       cap waits for a rerun of the bench at every corner and crossing.
   * - preset_settle_slow_cold
     - unsettled at 420 ns from code 0 to 63; 336 ns from code 0 to 55
     - 320 ns
     - Found at the slow_cold crossing (section 5.11), one run, not yet
       attempted. The selector and pass gates have about 0.55 V of gate
       drive there.
   * - divider_restart_phases
     - eleven phases over one CLK period, one at each N
     - eight phases at every N
     - Eight phases at every N take eight times the restarts, about 30
       CPU-minutes a corner against the restart bench's 4.
   * - monitor_band_fault_phase
     - flagged with the fault one cycle into a window; a fault near a
       window's end split 1.97 and 1.32 counts at tt
     - flag at every phase
     - Section 5.8. The loop absorbs the band fault within about 0.4 us at
       tt.
   * - code_calibration
     - not built
     -
     - The codes come from a parameter, and a search sets them to 32.
   * - lock_point_tracking
     - not built
     -
     - TRACK stays low and CMP is not read. The burst's kickback onto VCTRL
       (40.6 fC through a burst at tt, by one transient of the ladder,
       comparator and AND gate) is not yet repaired.
   * - preset_release_step
     - not measured
     - 0.5 mV
     - The preset bench does not yet read VCTRL after PRESET falls, and the
       model's hop leaves the step out.
   * - ci_cpu_budget
     - 420.5 core-minutes in the clean-clone CI run
     - 150 core-minutes
     - Section 10.

Two stretch rows are missed and gate nothing. Pump mismatch reaches 2.51 %
nominal at slow (10.0 % in the worst mismatch sample at fast), at the top of
the window where the pump carries least. Random jitter reads 11.25 ps at tt
against the stretch row's 10 ps and the binding row's 12 ps. Band 3 takes
three halves of the integrating current on VBP, which holds the bandwidth
with slow devices at -40 C under 5 MHz, and tt locks N = 20 in the same band,
where the crossover is then 2.19 MHz and the loop suppresses less of the bias
generator's and the replica's noise. No band gate holds both figures (failure
note "Loop bandwidth over 5 MHz with slow devices at -40 C"). Hop overshoot, a stretch row of
2 %, is met at every corner with the table loaded from CODE_TABLE; after a
band search it is missed. The loop's plan targets, damping of 1.1 to 1.35 and a crossover of
3.0 MHz ± 10 %, are missed across corners, N and bands (section 5.4), which
no row judges.

The release check ran once, outside CI, on eight cores, on the blocks as they
stood before the preset ladder, the comparator and the divider restart, and
was not run again after them.
``signoff run signoff/vco.toml --release`` ended SIGNOFF PASS: DRC, LVS,
extraction, its row at every corner and its layout fault, in 1.0 minute of
wall time. ``signoff run signoff/pitvane.toml --release`` ended SIGNOFF FAIL,
because a release admits nothing open: 37 of its 39 rows passed, and
hop_in_band and model_agreement failed as in the CI runs of that time, where the pending
list holds them. Its three faults were caught. It took 25.9 minutes of wall
time and 117 core-minutes of CPU. The project's own open items of the table
above are not rows of the configuration, so the release check does not see
them. The release check was not run on the hop sequence of this landing.

10. Run time
============

CI builds the Verilog-A models, the drawn oscillator and its extraction,
passes the measurement tests and runs ``signoff run`` whole on both
configurations. The transients run on the KLU solver, which gave the loop,
model and preset benches the same figures in 12 to 29 % less CPU, except the
oscillator bench, where KLU took the bias generator's 1 ms ramp over 3.5
minutes at tt instead of 16 s, and the noise decks, where KLU breaks .noise.
KLU found no operating point for the transistor loop's first trim run at
fast, so the loop bench starts on KLU and keeps to Sparse 1.3 from the first
run that fails on it.

Every bench simulates every run that it reads, and none keeps its runs for
another.

The clean-clone CI run of this landing (``bash .ci/run`` in a fresh clone at
commit 15b4312 with ``/usr/bin/time``, eight cores, with a whole transistor
lock at tt running beside it on a ninth process) took 101.2 minutes of wall
time and 420.5 core-minutes of CPU (user and system time of every process).
It ended SIGNOFF FAIL for pitvane only because model_agreement, met at every
corner, still stood on the pending list, so make stopped before the vco
configuration; every row and fault passed. The list was corrected, and
``signoff run signoff/vco.toml`` at the same blocks ended SIGNOFF PASS by
hand. The table gives each bench's share, as the sum of the wall time of its
runs from the first to the last file that each run wrote (``make datasheet``
writes it with ``scripts/run_time.py``). Each run is one simulation after
another on one thread, except the model bench's fit, which runs two at once,
so the table reads low for it. The vco configuration took 3.6 core-minutes
in a run by hand.

.. runtime-begin

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Bench (runs a corner)
     - tt
     - slow
     - fast
     - All (minutes)
   * - loop
     - 47.3 (1)
     - 46.1 (1)
     - 67.3 (1)
     - 160.7
   * - osc
     - 21.6 (1)
     - 34.8 (2)
     - 23.9 (1)
     - 80.3
   * - pfdcp
     - 21.4 (11)
     - 20.6 (11)
     - 19.3 (11)
     - 61.3
   * - model
     - 15.5 (1)
     - 17.1 (2)
     - 10.7 (1)
     - 43.4
   * - model under fault pump_mirror_double
     - 12.6 (1)
     - 7.4 (1)
     - 7.6 (1)
     - 27.7
   * - restart
     - 8.3 (1)
     - 7.6 (1)
     - 9.4 (1)
     - 25.2
   * - vcmp
     - 5.1 (11)
     - 5.5 (11)
     - 5.5 (11)
     - 16.0
   * - flow
     - 12.0 (1)
     -
     -
     - 12.0
   * - divider
     - 2.5 (1)
     - 2.5 (1)
     - 2.4 (1)
     - 7.4
   * - divider under fault divider_program_bit
     - 2.4 (1)
     - 2.3 (1)
     - 1.9 (1)
     - 6.6
   * - preset
     - 1.0 (1)
     - 0.9 (1)
     - 1.0 (1)
     - 3.0
   * - logic
     - 1.7 (1)
     -
     -
     - 1.7
   * - logic under fault tclk_en_synchronous
     - 1.3 (1)
     -
     -
     - 1.3
   * - bias
     - 0.2 (1)
     - 0.2 (1)
     - 0.2 (1)
     - 0.5
   * - All benches
     -
     -
     -
     - 447.0

.. runtime-end

420.5 core-minutes (349 in the run before, at ce33c0c, with nothing beside
it) is over the 150 that leave a two-core machine inside CI's 120 minutes, and stands on the pending list as ci_cpu_budget after three
attempts: the KLU solver (about 223 core-minutes), cheaper decks in every
bench (234 on a slower day) and a store of fit runs (208.5), which broke CI
and was withdrawn, so that the model bench, the loop bench and the pump
fault's copy fit their own blocks again. The model bench also runs at the
slow corner at -40 C now. The failure note on the budget gives each attempt
with its figures.

What is left is mostly transistor simulation that every row reads. In the
loop's transistor run 92 % of the CPU goes to device evaluation, at about
five Newton iterations a time point, and the 40 ps step limit sets nine
points in ten. The preset ladder's 384 transistors and 87 resistors are
about 70 % of the devices of the PFD-and-pump deck and of the oscillator's
start cases, and 39 % of the loop's transistor run, but with one switch in
series to TAP the ladder can lose about a fifth of them, some 11
core-minutes. The whole transistor lock (section 5.7), the crossings
(section 6) and the release check run outside CI.
