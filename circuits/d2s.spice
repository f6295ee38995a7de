* ------------------------------------------------------------------------------
* d2s.spice    ring output to CMOS clock buffer
* ------------------------------------------------------------------------------

.subckt d2s INP INN OUT VDD VSS

* ==============================================================================
* Input pair and bias
* ==============================================================================

* Lmin and 2 um, 3 to 4 fF on each ring output
XM1    D1     INP    TAIL   VSS    sg13_lv_nmos  w=2u    l=0.13u  ng=2
XM2    D2     INN    TAIL   VSS    sg13_lv_nmos  w=2u    l=0.13u  ng=2

* The tail is a mirror, not a resistor, because the ring's high level falls
* to about 1.0 V at the top of the fastest band. 24 uA bias, 210 uA tail.
XR1    NB     VDD    VSS    rppd          w=0.5u  l=54u
XMB    NB     NB     VSS    VSS    sg13_lv_nmos  w=1u    l=0.26u  ng=1
XMT    TAIL   NB     VSS    VSS    sg13_lv_nmos  w=12u   l=0.26u  ng=6

* diode loads, low swing for speed
XP1    D1     D1     VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XP2    D2     D2     VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2

* ==============================================================================
* Mirror outputs
* ==============================================================================

* OA follows INN. Unit mirrors keep the diode nodes light, which sets the
* top frequency.
XP3    OA     D2     VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XP4    GA     D1     VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XN3    GA     GA     VSS    VSS    sg13_lv_nmos  w=2u    l=0.13u  ng=2
XN4    OA     GA     VSS    VSS    sg13_lv_nmos  w=2u    l=0.13u  ng=2

* OB follows INP, same sizes
XP5    OB     D1     VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
XP6    GB     D2     VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=2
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

* sized for 50 fF and the divider input at the top of the fastest band
XN13   OUT    A2     VSS    VSS    sg13_lv_nmos  w=3u    l=0.13u  ng=3
XP13   OUT    A2     VDD    VDD    sg13_lv_pmos  w=6u    l=0.13u  ng=6

* ==============================================================================
* Wire loads
* ==============================================================================

XCW1   TAIL   VSS    cparasitic  c=1f
XCW2   NB     VSS    cparasitic  c=1f
XCW3   D1     VSS    cparasitic  c=1f
XCW4   D2     VSS    cparasitic  c=1f
XCW5   GA     VSS    cparasitic  c=0.5f
XCW6   GB     VSS    cparasitic  c=0.5f
XCW7   OA     VSS    cparasitic  c=1f
XCW8   OB     VSS    cparasitic  c=1f
XCW9   A1     VSS    cparasitic  c=1f
XCW10  B1     VSS    cparasitic  c=1f
XCW11  A2     VSS    cparasitic  c=1f
XCW12  B2     VSS    cparasitic  c=1f
XCW13  OUT    VSS    cparasitic  c=3f

.ends d2s
