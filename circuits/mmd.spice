* ------------------------------------------------------------------------------
* mmd.spice    four-cell extended-range 2/3 divider
* ------------------------------------------------------------------------------

.include mmd_cell.spice

.subckt mmd CLK P0 P1 P2 P3 EXT RESTART FB VDD VSS

* ==============================================================================
* Input buffer and gate
* ==============================================================================

* TSPC miscounts on slow clock edges, so the first cell gets its own
* two-stage buffer instead of the heavily loaded CLK net. The first stage is
* a NAND with RSTB0, which changes only while CLK is low, so the gate never
* cuts a pulse. Its enable device sits at VSS and is wide, which leaves CLK
* with its former load.
XP1    CLKB   CLK    VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XP8    CLKB   RSTB0  VDD    VDD    sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XN1    CLKB   CLK    NG     VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1
XN8    NG     RSTB0  VSS    VSS    sg13_lv_nmos  w=4u    l=0.13u  ng=2
XP2    CLKI   CLKB   VDD    VDD    sg13_lv_pmos  w=5u    l=0.13u  ng=4
XN2    CLKI   CLKB   VSS    VSS    sg13_lv_nmos  w=2.5u  l=0.13u  ng=2

* ==============================================================================
* Restart sequencer
* ==============================================================================

* DRST sets every cell with its clock stopped and FB high. It is RESTART,
* which the top level retimes to REF, cut short by the bounded count below.
* Its fall is taken on a rise of CLK (edge 0) by the synchroniser, whose first
* stage is the only one that can go metastable. Three latches then release
* cells 2, 1 and 0 half a period apart, each release clocking the cell above
* once, and the last opens the gate. Edge 2 is the first to reach cell 0, and
* FB rises after edge N - 1. DRST itself releases cell 3 before cell 2 clocks
* it.
XP9    DRSTB  RESTART VDD   VDD    sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  ; release edge, timed into the synchroniser
XP36   DRSTB  DONEB  VDD    VDD    sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ; untimed, as the former inverter
XN9    DRSTB  RESTART WD    VSS    sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  ; stack of two, twice the inverter's
XN35   WD     DONEB  VSS    VSS    sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  ; as XN9
XP37   DRST   DRSTB  VDD    VDD    sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ; light on DRSTB, whose rise is timed
XN36   DRST   DRSTB  VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ; as XP37

* The local clock pair stops as if CLK were low once the stages open while
* CLK is high (XS2 and RST1) and then RST0 are released. RST0 falls while
* CLK is low, so latch 0 is not cut off as it switches. A stage left set at
* power-up keeps the pair running until it clears.
XP10   CLKS   CLK    VDD    VDD    sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XP11   CLKS   RST0   VC1    VDD    sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XP34   VC1    RST1   VC2    VDD    sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XP35   VC2    XS2    VDD    VDD    sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XN10   CLKS   CLK    UC     VSS    sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XN11   UC     RST0   VSS    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1
XN33   UC     RST1   VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XN34   UC     XS2    VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XP12   CLKT   CLKS   VDD    VDD    sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XN12   CLKT   CLKS   VSS    VSS    sg13_lv_nmos  w=0.6u  l=0.13u  ng=1

* The first stage closes two gates after the pair's edge, on CLKSD and
* CLKTD, while the second opens on the edge itself. A fall of DRSTB in that
* gap passes both at once, so the synchroniser takes the fall that much
* later and FB comes that much sooner after it. The gap grows at slow
* devices, where FB's own delay from CLK is longest.
XP47   CLKSD  CLKT   VDD    VDD    sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ; delay stage, light on CLKT
XN44   CLKSD  CLKT   VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ; minimum useful size
XP48   CLKTD  CLKSD  VDD    VDD    sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ; as XP47
XN45   CLKTD  CLKSD  VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ; as XN44

* synchroniser, first stage open while CLK is low, with clocked feedback
XN13   XS1    CLKSD  WS1    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XN14   WS1    DRSTB  VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XP13   XS1    DRSTB  VDD    VDD    sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XP14   QS1    XS1    VDD    VDD    sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XN15   QS1    XS1    VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XP15   US1    QS1    VDD    VDD    sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XP16   XS1    CLKSD  US1    VDD    sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XN16   XS1    CLKTD  VS1    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XN17   VS1    QS1    VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* synchroniser, second stage open while CLK is high
XP17   US2    QS1    VDD    VDD    sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XP18   XS2    CLKS   US2    VDD    sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XN18   XS2    CLKT   WS2    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XN19   WS2    QS1    VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XP19   XS2    DRSTB  VDD    VDD    sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XP20   SYNC   XS2    VDD    VDD    sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XN20   SYNC   XS2    VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XN21   XS2    SYNC   VSS    VSS    sg13_lv_nmos  w=0.15u l=0.5u   ng=1

* Each latch holds its inner node at VDD while DRST is high. For latches 2
* and 1 that node is the RST of the cell, and the output is its RSTB. The
* stages open while CLK is high are shut while the clock pair is stopped, so
* a weak device keeps their inner node low once released.
* latch 2, open while CLK is low, releases cell 2
XP21   UL2    SYNC   VDD    VDD    sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XP22   RST2   CLKT   UL2    VDD    sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XN22   RST2   CLKS   WL2    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1
XN23   WL2    SYNC   VSS    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1
XP23   RST2   DRSTB  VDD    VDD    sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XP24   RSTB2  RST2   VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN24   RSTB2  RST2   VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* latch 1, open while CLK is high, releases cell 1
XP25   UL1    RSTB2  VDD    VDD    sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XP26   RST1   CLKS   UL1    VDD    sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XN25   RST1   CLKT   WL1    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1
XN26   WL1    RSTB2  VSS    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1
XP27   RST1   DRSTB  VDD    VDD    sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XP28   RSTB1  RST1   VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN27   RSTB1  RST1   VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XN28   RST1   RSTB1  VSS    VSS    sg13_lv_nmos  w=0.15u l=0.5u   ng=1

* Latch 0, open while CLK is low, releases cell 0 and opens the gate. RSTB0
* must rise early in the low phase, so its inner node drives one inverter.
XP29   UL0    RSTB1  VDD    VDD    sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XP30   XL0    CLKT   UL0    VDD    sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XN29   XL0    CLKS   WL0    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1
XN30   WL0    RSTB1  VSS    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1
XP31   XL0    DRSTB  VDD    VDD    sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XP32   RSTB0  XL0    VDD    VDD    sg13_lv_pmos  w=3u    l=0.13u  ng=2
XN31   RSTB0  XL0    VSS    VSS    sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
XP33   RST0   RSTB0  VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN32   RST0   RSTB0  VSS    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1

* ==============================================================================
* Bounded restart
* ==============================================================================

* A switched-capacitor count of CLK ends DRST about 32 cycles after RESTART
* rises, so FB returns even when the REF edge that ends a restart never comes.
* RESTART low fills COUNT to VDD. In a restart the clock pair runs, and each
* CLK cycle shares COUNT with PUMP, emptied while CLK is low. The share needs
* CLK and CLKT both high, so it never overlaps the emptying, which CLKS
* starts a gate after CLK falls. The NMOS share stops PUMP a threshold below
* VDD, so COUNT falls by a near-constant step and crosses half supply on
* about the 32nd cycle. DONE then rises, latches COUNT low and ends DRST,
* which stops the count. A ripple counter of six TSPC stages would add 76
* transistors and slow every divider run by a quarter.
XP38   COUNT  RESTART VDD   VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1  ; fills COUNT in 1 ns, overcomes XN42
XN37   COUNT  DRST   WC1    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1  ; stack of three, shares in 30 ps
XN38   WC1    CLKT   WC2    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1  ; as XN37
XN39   WC2    CLK    PUMP   VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1  ; as XN37, 1 fF on CLK
XN40   PUMP   CLKS   VSS    VSS    sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  ; empties PUMP in 20 ps
XCP    PUMP   VSS    cap_cmim  w=1.8u  l=1.8u                         ; 4.9 fF, about 6 fF with the switches
XCC    COUNT  VSS    cap_cmim  w=9.8u  l=9.8u                         ; 144 fF, 32 cycles at tt
XP39   DONE   COUNT  VDD    VDD    sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  ; 2:1, trips near half supply
XN41   DONE   COUNT  VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ; minimum useful size
XN42   COUNT  DONE   VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  ; latch, minimum useful size
XP40   DONEB  DONE   VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1  ; DRSTB's gates, 2:1
XN43   DONEB  DONE   VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ; as XP40

* ==============================================================================
* Cell chain
* ==============================================================================

XCELL0 CLKI   F1     MOD1   MOD0   P0     RST0   RSTB0  VDD    VSS    mmd_cell
XCELL1 F1     F2     MOD2   MOD1   P1     RST1   RSTB1  VDD    VSS    mmd_cell
XCELL2 F2     F3     MODX   MOD2   P2     RST2   RSTB2  VDD    VSS    mmd_cell
XCELL3 F3     F4     VDD    MOD3   P3     DRST   DRSTB  VDD    VSS    mmd_cell

* ==============================================================================
* Range extension
* ==============================================================================

* MODX = MOD3 or EXT. With EXT high the modulus input of cell 2 is held high,
* so the chain ends at cell 2 and P3 is ignored.
*   EXT low     N = 16 + 8*P3 + 4*P2 + 2*P1 + P0
*   EXT high    N =  8 + 4*P2 + 2*P1 + P0
XP3    ORA    MOD3   VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1
XP4    MODXB  EXT    ORA    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN3    MODXB  MOD3   VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XN4    MODXB  EXT    VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XP5    MODX   MODXB  VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN5    MODX   MODXB  VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ==============================================================================
* Output driver
* ==============================================================================

* FB is MOD1 buffered. It is high for two CLK periods once per count (duty
* 2/N), a wider pulse for the PFD than MOD0 gives at the top input frequency.
XP6    FBB    MOD1   VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN6    FBB    MOD1   VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XP7    FB     FBB    VDD    VDD    sg13_lv_pmos  w=3u    l=0.13u  ng=2
XN7    FB     FBB    VSS    VSS    sg13_lv_nmos  w=1.5u  l=0.13u  ng=1

* ==============================================================================
* Wire loads
* ==============================================================================

XCW1   CLKB   VSS    cparasitic  c=1f
XCW2   CLKI   VSS    cparasitic  c=2f
XCW3   F1     VSS    cparasitic  c=3f
XCW4   F2     VSS    cparasitic  c=3f
XCW5   F3     VSS    cparasitic  c=3f
XCW6   MOD1   VSS    cparasitic  c=2f
XCW7   MOD2   VSS    cparasitic  c=2f
XCW8   MOD3   VSS    cparasitic  c=2f
XCW9   MODX   VSS    cparasitic  c=2f
XCW10  MODXB  VSS    cparasitic  c=0.5f
XCW11  FBB    VSS    cparasitic  c=1f
XCW12  FB     VSS    cparasitic  c=5f
XCW13  DRSTB  VSS    cparasitic  c=1f
XCW14  CLKS   VSS    cparasitic  c=0.5f
XCW15  CLKT   VSS    cparasitic  c=1f
XCW16  XS1    VSS    cparasitic  c=0.5f
XCW17  XS2    VSS    cparasitic  c=0.5f
XCW18  SYNC   VSS    cparasitic  c=0.5f
XCW19  RST2   VSS    cparasitic  c=1f
XCW20  RST1   VSS    cparasitic  c=1f
XCW21  XL0    VSS    cparasitic  c=0.5f
XCW22  RSTB0  VSS    cparasitic  c=1f
XCW23  RST0   VSS    cparasitic  c=1f
XCW24  DRST   VSS    cparasitic  c=1f
XCW25  PUMP   VSS    cparasitic  c=0.5f
XCW26  COUNT  VSS    cparasitic  c=1f
XCW27  DONE   VSS    cparasitic  c=0.5f
XCW28  DONEB  VSS    cparasitic  c=1f

.ends mmd
