* ------------------------------------------------------------------------------
* mmd.spice    four-cell extended-range 2/3 divider
* ------------------------------------------------------------------------------

.include mmd_cell.spice

.subckt mmd CLK P0 P1 P2 P3 EXT FB VDD VSS

* ==============================================================================
* Input buffer
* ==============================================================================

* TSPC miscounts on slow clock edges, so the first cell gets its own
* two-inverter buffer instead of the heavily loaded CLK net.
XP1    CLKB   CLK    VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XN1    CLKB   CLK    VSS    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1
XP2    CLKI   CLKB   VDD    VDD    sg13_lv_pmos  w=5u    l=0.13u  ng=4
XN2    CLKI   CLKB   VSS    VSS    sg13_lv_nmos  w=2.5u  l=0.13u  ng=2

* ==============================================================================
* Cell chain
* ==============================================================================

XCELL0 CLKI   F1     MOD1   MOD0   P0     VDD    VSS    mmd_cell
XCELL1 F1     F2     MOD2   MOD1   P1     VDD    VSS    mmd_cell
XCELL2 F2     F3     MODX   MOD2   P2     VDD    VSS    mmd_cell
XCELL3 F3     F4     VDD    MOD3   P3     VDD    VSS    mmd_cell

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

.ends mmd
