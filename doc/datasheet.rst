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

              HOLD                          PRESET
               |                              |
    REF --->+-----+ UP  +-----------+       +--------+
            | PFD |---->| pump, int |--+----| preset |
    FB ---->+-----+ DN  +-----------+  |    +--------+
       ^         |      +-----------+  | VCTRL   |
       |         +----->| 2-3 pumps,|--|----+    | VBP
       |                | prop, B1  |  |    |    |
       |                +-----------+  |    |    |
       |                 ^ VBN         v    v    v
       |                 |          +---------------+     +-----+
       |                 +----------| bias generator|     |  C1 | 128 pF to VDD
       |                            | with VBN clamp|     |  Cp | 1.6 pF to VDD
       |                            +---------------+     +-----+
       |                          VBP |       | VBN
       |                              v       v
       |      +-----+ CLK   +-----+  +----------------+
       +------| MMD |<------| d2s |<-| ring, 3 stages |<-- B0 B1
              +-----+   |   +-----+  +----------------+
            P0..P3 EXT  |   +------+
                        +-->| gate |--> TCLK, tile clock
                            +------+
                               ^ TCLK_EN

    logic (rtl/): sequencer, band search, lock detector, monitor, watchdog,
    APB3 registers; drives P0..P3, EXT, B0, B1, PRESET, HOLD, TCLK_EN

Frequency rises as VCTRL falls, so the PFD's UP output drives the sinking side
of every pump. One pump reference biases four pump outputs. The integrating
output charges C1, and the proportional outputs inject into the VBP replica.
The ring answers VBP alone with only 0.25 to 0.45 of its gain to VCTRL, so two
proportional pumps run in every band and a third in bands 0 and 1, whose
larger load would otherwise leave their damping near 0.7 at the fast corner.
The clamp on VBN engages below the control window (near VCTRL = 0.30 V). The
tile takes TCLK, never CLK.

1.2 Operation
-------------

PRESET and HOLD are asserted at reset, so VCTRL sits at mid-window from
power-up. A CTRL write with START runs the band search: four 256-cycle counts
of FB at mid-window fill a band table for every N. The preset is released,
HOLD falls, and LOCK is asserted after four in-window 64-cycle counts. TCLK_EN
falls at the start of any search and rises only at LOCK, so no clock of a
search (up to 2 GHz at N = 10) reaches the tile. A hop taken from the band
table is no search and leaves TCLK_EN high. An in-band hop changes the divider
alone, and a hop with a band change presets VCTRL first. A loss of lock starts
a new search.

A watchdog clocked by FB sets REF_FLAG after 8 FB cycles without a
synchronised reference toggle. REF_FLAG clears TCLK_EN and asserts PRESET with
HOLD asynchronously, because no REF edge will come to clock them, so VCTRL is
held at mid-window and FB keeps running. When REF returns, the loop relocks
from the preset and TCLK_EN rises only at LOCK.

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
   * - PRESET
     - in
     - drives VCTRL to mid-window while high
   * - HOLD
     - in
     - holds the PFD in reset, both pumps off
   * - TCLK_EN
     - in
     - tile clock gate enable, synchronised into the CLK domain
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
   * - P[3:0], EXT, B[1:0]
     - out
     - REF
     - divider and band codes
   * - PRESET, HOLD, TCLK_EN
     - out
     - REF, and async from REF_FLAG
     - preset, PFD hold, tile clock gate enable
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

PREADY is always 1. PSLVERR is raised for an unmapped register, a write to a
read-only one, N outside 10 to 20, and a START or RECAL while the last request
is still crossing into the REF domain. CAL_FAIL is raised when the nearest
band's mid-window count lies more than 35 % from the target, because the bands
span about ±40 % of their mid-window frequency across the lock span at the
slow corner. FREQ_FLAG is set by a 64-cycle window whose count lies more than
2 from 64.

3. Operating conditions
=======================

Every row is judged at three corners. The crossings of section 6 add four
more, run once outside CI.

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
although the oscillator in it is the extracted one.

.. The table between the markers is generated by scripts/datasheet_rows.py
   (make datasheet) from the spec/values.csv that each signoff run wrote.

.. rows-begin

.. rows-end

@@RUN

5. Results by block
===================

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
     - 2413, 2688
     - 1703, 1905
     - 3488, 3874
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

The table gives the divider and bias figures that no row reads (divider and
bias benches, extracted oscillator, clean-clone CI run).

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
oscillator, clean-clone CI run).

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
     - 3.38, 2.81
     - 2.32, 2.76
     - 3.08, 3.50
   * - Damping, N = 10 and 20
     - 1.76, 1.55
     - 1.54, 1.67
     - 1.38, 1.32
   * - Bandwidth, N = 10 and 20 (MHz)
     - 4.67, 3.82
     - 3.31, 3.83
     - 4.09, 4.53
   * - Peaking, N = 10 and 20 (dB)
     - 0.53, 0.66
     - 0.71, 0.56
     - 0.81, 0.83

Over every N from 10 to 20 and every band that the search picks, damping
spreads 1.21 to 1.93 and crossover 2.32 to 3.51 MHz, wider than the plan's 1.1
to 1.35 and 3.0 MHz ± 10 %. Three retunes of the loop were run and none
narrowed the spread within a band group (failure note "Loop damping spread
over corners and bands").
The in-band hops do not settle within 3 us at any corner, because the widest
of them spans 1.4:1 to 1.6:1 and the integrating pump must first slew VCTRL by
62 to 92 mV.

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
(model bench at tt, extracted oscillator, clean-clone CI run). Every figure
in it is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Source
     - Random jitter (ps rms)
     - Phase noise at 1 MHz (dBc/Hz)
   * - Bias generator
     - 6.35
     - -96.0
   * - Filter resistor (VBP replica)
     - 5.98
     - -96.6
   * - Ring devices
     - 3.40
     - -103.2
   * - Pumps
     - 2.04
     - -113.3
   * - PFD and divider
     - 0.38
     - -121.8
   * - Total
     - 9.59
     - -92.8

The free-running ring reaches -94.3 dBc/Hz at 1 MHz and its impulse
sensitivity has an rms of 0.62. The first budget, on the schematic, gave 12.6
to 13.0 ps, most of it flicker noise of small replica devices, which grew
(failure note "Replica flicker noise over the random-jitter row"). The
reference is taken
as ideal. Its phase noise reaches the output through the closed loop's
low-pass response multiplied by N (26 dB at N = 20), whose bandwidth and
peaking are rows of section 4.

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
oscillator, clean-clone CI run).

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
     - 2.00
     - 2.02
     - 2.01
   * - Phase error, last 20 reference cycles of 5 us (ps)
     - settling
     - 12.2
     - 32.3
     - 10.4
   * - Time constant of the phase error's tail (ns)
     - settling
     - 540
     - 730
     - 449
   * - Last reference edge more than 100 ps off (us)
     - settling
     - 3.49
     - 4.57
     - 2.37
   * - Trim's last error (ppm)
     - transistor
     - 104
     - -206
     - 384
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

The model agrees with the transistors on the step within 6 % at tt and slow.
At fast the transistor loop takes back about twice as much of the step in its
first cycle as the model, while the three pumps lift VBP about 50 mV on the
1 ns pulse, and the model then trails it (row model_agreement, section 9).

5.7 Whole transistor lock
-------------------------

The whole transistor lock from the preset, ``make lock CORNER=C``, presets
VCTRL to mid-window, picks the band whose mid-window frequency lies nearest
1.0 GHz, releases HOLD after an FB edge with REF 2 ns ahead and runs 5 us to
settle before 20 measured cycles. It runs outside CI, because it takes 43
to 60 minutes a corner.

It ran once at each corner on the extracted oscillator of these blocks, tt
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
ngspice writes after each run. Their rows were read from ``signoff sim`` runs
of the model bench by hand at each corner, not from a clean-clone run.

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

5.9 Logic
---------

The logic bench runs 20 cases in Icarus around a behavioural loop whose
tuning table, ``tb/tuning_tt.svh``, is generated from the model's tt fit: start
to lock at N = 10, 15 and 20, from a search and from a loaded table, targets
that no band holds, a stuck oscillator, an in-band hop, hops with a band
change, RECAL, reset in mid-search, targets on either side of a band boundary,
REF stopping high, low and in a search, loss of lock, and APB writes and reads
of every register. A reset test fails on any unknown output. The table gives
its figures.

.. list-table::
   :header-rows: 1

   * - Figure (logic bench)
     - Value
     - Limit
   * - Failed checks
     - 0
     - 0
   * - Cases
     - 20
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
used. The DRC count is the detailed router's last. The table gives the
figures of ``make flow`` run by hand on two cores.

.. list-table::
   :header-rows: 1

   * - Figure (flow bench)
     - slow
     - fast
     - Limit
   * - Worst setup slack (ns)
     - 1.90
     - 3.02
     - 0 or more
   * - Worst hold slack (ns)
     - 0.263
     - 0.096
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
     - 56,138
     -
     -
   * - Cells, fill excluded (16,403 fill cells)
     - 3,402
     -
     -
   * - Power at typical, 1.2 V and 25 C, FB at 200 MHz of a search (mW)
     - 4.00
     -
     -
   * - Same, FB at 50 MHz in lock (mW)
     - 3.27
     -
     -

The worst setup path is the APB read, from PADDR through the read mux to
PRDATA, which has 4 ns between its 3 ns input and output delays. Synthesis
leaves 434 flip-flops and no latch, and ``check_setup`` on the routed database
(run by hand) finds no loop, no unclocked register and no unconstrained
endpoint. The core is 337 um square at 49 % utilisation. The power is an
estimate of OpenSTA at the typical Liberty corner, with every data input at
0.1 toggles a clock period and PCLK running at 100 MHz throughout. With FB at
the 200 MHz of a search it is 4.00 mW, and with FB at 50 MHz in lock 3.27 mW,
of which the clock network takes 43 % and the flip-flops' internal power
45 %. The plan's 0.2 mW for the logic did not foresee 434 flip-flops, so the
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
have 3 ns delays against PCLK, and P, EXT, B, PRESET, HOLD, TCLK_EN and LOCK
have 4 ns against REF. The clocks stay apart from one another only through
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

The flow took 5.7 minutes of wall time and 9.7 core-minutes of CPU (user and
system time of ``make flow``, from ``/usr/bin/time -v``). Routing converged in
four passes of the detailed router, which took 3.7 minutes of it.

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
     - 4.30
     - 4.00
     - 8.68
   * - Logic in lock, FB at 50 MHz, typical Liberty (mW, estimate)
     - 3.27
     -
     -
   * - Total at tt (mW, limit 14)
     - 7.57
     -
     -

The row power reads the analog core alone, since the logic has no corner in
the loop bench. At fast the ring draws more for the same 1.0 GHz, because the
search picks band 1 there, whose larger load needs more current at the same
frequency, and the supply is 1.26 V.

6. Crossings of the ranges
==========================

@@CROSS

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

@@OPEN

10. Run time
============

@@TIME
