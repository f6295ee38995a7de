* ------------------------------------------------------------------------------
* mmd.spice    four-cell extended-range 2/3 divider
* ------------------------------------------------------------------------------

.include mmd_cell.spice

.subckt mmd CLK P0 P1 P2 P3 EXT FB VDD VSS

* ==============================================================================
* Cell chain
* ==============================================================================

XCELL0 CLK    F1     MOD1   MOD0   P0     VDD    VSS    mmd_cell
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
XP1    ORA    MOD3   VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1
XP2    MODXB  EXT    ORA    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN1    MODXB  MOD3   VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XN2    MODXB  EXT    VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XP3    MODX   MODXB  VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN3    MODX   MODXB  VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ==============================================================================
* Output driver
* ==============================================================================

* FB is MOD1 buffered. It is high for two CLK periods once per count (duty
* 2/N), a wider pulse for the PFD than MOD0 gives at the top input frequency.
XP4    FBB    MOD1   VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN4    FBB    MOD1   VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XP5    FB     FBB    VDD    VDD    sg13_lv_pmos  w=3u    l=0.13u  ng=2
XN5    FB     FBB    VSS    VSS    sg13_lv_nmos  w=1.5u  l=0.13u  ng=1

* ==============================================================================
* Wire loads
* ==============================================================================

XCW1   F1     VSS    cparasitic  c=3f
XCW2   F2     VSS    cparasitic  c=3f
XCW3   F3     VSS    cparasitic  c=3f
XCW4   MOD1   VSS    cparasitic  c=2f
XCW5   MOD2   VSS    cparasitic  c=2f
XCW6   MOD3   VSS    cparasitic  c=2f
XCW7   MODX   VSS    cparasitic  c=2f
XCW8   MODXB  VSS    cparasitic  c=0.5f
XCW9   FBB    VSS    cparasitic  c=1f
XCW10  FB     VSS    cparasitic  c=5f

.ends mmd
