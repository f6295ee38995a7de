* ------------------------------------------------------------------------------
* mmd_cell.spice    TSPC 2/3 divider cell
* ------------------------------------------------------------------------------

* Cell after Vaucher et al., "A family of low-power truly modular programmable
* dividers in standard 0.35 um CMOS technology". Its two latch pairs are folded
* into two TSPC flip-flops on the rising edge of FIN.

.subckt mmd_cell FIN FOUT MODIN MODOUT P RST RSTB VDD VSS

* ==============================================================================
* Output flip-flop, A+ = not A or (M and P)
* ==============================================================================

* A swallow holds A high for one more FIN period. M is set on the edge that
* raises A, so the next cell has close to two FIN periods to settle MODIN.

* First stage, XA = not (A and (MB or PB)). The clock device sits next to XA
* so that the logic stack cannot share charge into XA while FIN is high.
XP1    UA     A      VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XP2    VA     MB     VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XP3    UA     PB     VA     VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XP4    XA     FIN    UA     VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XN1    XA     A      WA     VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1
XN2    WA     MB     VSS    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1
XN3    WA     PB     VSS    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1

* second stage, pull-down wide so that YA falls before the third stage clocks
XP5    YA     FIN    VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN4    YA     XA     ZA     VSS    sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
XN5    ZA     FIN    VSS    VSS    sg13_lv_nmos  w=1.5u  l=0.13u  ng=1

* third stage, narrow pull-down to limit the droop of a held high A
XP6    A      YA     VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XN6    A      YA     QA     VSS    sg13_lv_nmos  w=0.7u  l=0.13u  ng=1
XN7    QA     FIN    VSS    VSS    sg13_lv_nmos  w=0.7u  l=0.13u  ng=1

* ==============================================================================
* Modulus flip-flop, M+ = MODIN and not A
* ==============================================================================

* first stage, XM = MODIN nand AB, clock device next to XM as above
XP7    UM     MODIN  VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XP8    UM     AB     VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XP9    XM     FIN    UM     VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XN8    XM     AB     WM     VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1
XN9    WM     MODIN  VSS    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1

* second stage, as in the output flip-flop
XP10   YM     FIN    VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN10   YM     XM     ZM     VSS    sg13_lv_nmos  w=1.5u  l=0.13u  ng=1
XN11   ZM     FIN    VSS    VSS    sg13_lv_nmos  w=1.5u  l=0.13u  ng=1

* third stage, as in the output flip-flop
XP11   MB     YM     VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XN12   MB     YM     QM     VSS    sg13_lv_nmos  w=0.7u  l=0.13u  ng=1
XN13   QM     FIN    VSS    VSS    sg13_lv_nmos  w=0.7u  l=0.13u  ng=1

* ==============================================================================
* Keepers
* ==============================================================================

* Weak feedback holds A and MB while FIN is low, which gives the divider a
* defined operating point and no leakage limit at low input rates.
XN18   A      AB     VSS    VSS    sg13_lv_nmos  w=0.15u l=0.5u   ng=1
XP16   A      AB     VDD    VDD    sg13_lv_pmos  w=0.15u l=0.5u   ng=1
XN19   MB     MODOUT VSS    VSS    sg13_lv_nmos  w=0.15u l=0.5u   ng=1
XP17   MB     MODOUT VDD    VDD    sg13_lv_pmos  w=0.15u l=0.5u   ng=1

* ==============================================================================
* Restart
* ==============================================================================

* RST sets A and M high with FOUT held low, so every node of the cell is
* driven while its clock is stopped. FOUT rises when RST falls, which clocks
* the next cell once.
XP19   A      RSTB   VDD    VDD    sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XN21   MB     RST    VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* ==============================================================================
* Output and control inverters
* ==============================================================================

* AB feeds the modulus flip-flop and the output driver
XN14   AB     A      VSS    VSS    sg13_lv_nmos  w=0.7u  l=0.13u  ng=1
XP12   AB     A      VDD    VDD    sg13_lv_pmos  w=1.4u  l=0.13u  ng=1

* FOUT clocks the next cell, about 15 fF of gate. RST holds it low, and the
* series device is wide so that the edge into the next cell stays fast.
XN15   FOUT   AB     VSS    VSS    sg13_lv_nmos  w=2u    l=0.13u  ng=2
XP13   FOUT   AB     UF     VDD    sg13_lv_pmos  w=4u    l=0.13u  ng=2
XP18   UF     RST    VDD    VDD    sg13_lv_pmos  w=8u    l=0.13u  ng=4
XN20   FOUT   RST    VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* MODOUT drives the modulus flip-flop of the previous cell
XN16   MODOUT MB     VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XP14   MODOUT MB     VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1

* static program bit, minimum useful size
XN17   PB     P      VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XP15   PB     P      VDD    VDD    sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* ==============================================================================
* Wire loads
* ==============================================================================

XCW1   XA     VSS    cparasitic  c=0.5f
XCW2   YA     VSS    cparasitic  c=0.5f
XCW3   A      VSS    cparasitic  c=1f
XCW4   AB     VSS    cparasitic  c=1f
XCW5   XM     VSS    cparasitic  c=0.5f
XCW6   YM     VSS    cparasitic  c=0.5f
XCW7   MB     VSS    cparasitic  c=1f
XCW8   FOUT   VSS    cparasitic  c=2f
XCW9   MODOUT VSS    cparasitic  c=2f
XCW10  PB     VSS    cparasitic  c=0.5f
XCW11  UF     VSS    cparasitic  c=0.5f

.ends mmd_cell
