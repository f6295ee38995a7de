* ------------------------------------------------------------------------------
* d2s.spice    ring output to CMOS clock buffer
* ------------------------------------------------------------------------------

.subckt d2s INP INN OUT VDD VSS

* ==============================================================================
* Input pair
* ==============================================================================

* Lmin and 2 um, about 4 fF on each ring output
XM1    D1     INP    TAIL   VSS    sg13_lv_nmos  w=2u    l=0.13u  ng=2
XM2    D2     INN    TAIL   VSS    sg13_lv_nmos  w=2u    l=0.13u  ng=2

* The tail is a resistor because the ring's high level is always VDD. It sets
* about 100 uA with no bias branch.
XR1    TAIL   VSS    VSS    rppd          w=1u    l=11u

* diode loads, low swing for speed
XP1    D1     D1     VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XP2    D2     D2     VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2

* ==============================================================================
* Mirror outputs
* ==============================================================================

* OA follows INN, 2x mirror for 200 uA of slew current
XP3    OA     D2     VDD    VDD    sg13_lv_pmos  w=4u    l=0.13u  ng=4
XP4    GA     D1     VDD    VDD    sg13_lv_pmos  w=4u    l=0.13u  ng=4
XN3    GA     GA     VSS    VSS    sg13_lv_nmos  w=2u    l=0.13u  ng=2
XN4    OA     GA     VSS    VSS    sg13_lv_nmos  w=2u    l=0.13u  ng=2

* OB follows INP, same sizes
XP5    OB     D1     VDD    VDD    sg13_lv_pmos  w=4u    l=0.13u  ng=4
XP6    GB     D2     VDD    VDD    sg13_lv_pmos  w=4u    l=0.13u  ng=4
XN5    GB     GB     VSS    VSS    sg13_lv_nmos  w=2u    l=0.13u  ng=2
XN6    OB     GB     VSS    VSS    sg13_lv_nmos  w=2u    l=0.13u  ng=2

* ==============================================================================
* Duty correction
* ==============================================================================

* first inverters, small to keep OA and OB fast
XN7    A1     OA     VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XP7    A1     OA     VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN8    B1     OB     VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XP8    B1     OB     VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u  ng=1

* The direct pull-up path is one mirror faster than the pull-down path. The
* cross-coupled pair, at 0.6 of the first inverters, moves each edge of A1 to
* the mean of its own edge and the opposite edge of B1, which removes most of
* that skew.
XN9    B1     A1     VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XP9    B1     A1     VDD    VDD    sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XN10   A1     B1     VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XP10   A1     B1     VDD    VDD    sg13_lv_pmos  w=0.6u  l=0.13u  ng=1

* ==============================================================================
* Output driver
* ==============================================================================

* fanout of 3, B2 is a dummy that matches the load on B1 to A1
XN11   A2     A1     VSS    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1
XP11   A2     A1     VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XN12   B2     B1     VSS    VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1
XP12   B2     B1     VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2

* sized for 50 fF and the divider input at 3 GHz
XN13   OUT    A2     VSS    VSS    sg13_lv_nmos  w=3u    l=0.13u  ng=3
XP13   OUT    A2     VDD    VDD    sg13_lv_pmos  w=6u    l=0.13u  ng=6

* ==============================================================================
* Wire loads
* ==============================================================================

XCW1   TAIL   VSS    cparasitic  c=1f
XCW2   D1     VSS    cparasitic  c=1f
XCW3   D2     VSS    cparasitic  c=1f
XCW4   GA     VSS    cparasitic  c=0.5f
XCW5   GB     VSS    cparasitic  c=0.5f
XCW6   OA     VSS    cparasitic  c=1f
XCW7   OB     VSS    cparasitic  c=1f
XCW8   A1     VSS    cparasitic  c=1f
XCW9   B1     VSS    cparasitic  c=1f
XCW10  A2     VSS    cparasitic  c=1f
XCW11  B2     VSS    cparasitic  c=1f
XCW12  OUT    VSS    cparasitic  c=3f

.ends d2s
