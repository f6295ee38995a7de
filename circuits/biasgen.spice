* ------------------------------------------------------------------------------
* biasgen.spice    Replica bias generator for the ring
* ------------------------------------------------------------------------------

.subckt biasgen VCTRL VBP VBN VDD VSS

* ------------------------------------------------------------------------------
* Servo amplifier
* ------------------------------------------------------------------------------

* Two tail-less PMOS inputs compare the load currents at VCTRL and at the
* replica output, so the amplifier works over the whole control window and
* has no zero-current state while VCTRL is below VDD - Vt.

* The inputs are twice as wide and long as the mirror for flicker noise. A
* mirror of the same size lowers MIRR by 30 mV, because the longer NMOS has
* the lower threshold, and moves the replica output 3.5 mV off its level.
XMAC  VBN   VCTRL VDD VDD sg13_lv_pmos w=64u l=1u   ng=16 ; servo well above 10 MHz for supply tracking
XMAR  MIRR  REP   VDD VDD sg13_lv_pmos w=64u l=1u   ng=16 ; input at the replica output, as XMAC
XMAD  MIRR  MIRR  VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8
XMAM  VBN   MIRR  VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8

* ------------------------------------------------------------------------------
* Half-buffer replica, one stage
* ------------------------------------------------------------------------------

* Its flicker noise moves VBN, and its share falls as the replica grows. The
* replica copies the stage finger for finger, so VBN stays exact.
XMRT  RTAIL VBN   VSS   VSS sg13_lv_nmos w=128u l=0.5u  ng=16 ; a whole stage for flicker noise
XMRI  REP   VDD   RTAIL VSS sg13_lv_nmos w=32u  l=0.2u  ng=16 ; as XMRT
XMRD  REP   REP   VDD   VDD sg13_lv_pmos w=20u  l=0.26u ng=8  ; as XMRT
XMRB  REP   VCTRL VDD   VDD sg13_lv_pmos w=20u  l=0.26u ng=8  ; as XMRT

* ------------------------------------------------------------------------------
* VBP replica, one 18th of a stage
* ------------------------------------------------------------------------------

* Its diode resistance is the loop filter resistor R. A smaller replica would
* raise R further, but its narrow devices lift VBP some 40 mV above VCTRL, so
* the proportional pumps, 1.5 to 2.5 times the integrating current, supply
* the rest of the proportional gain.

* The diode is a series pair at the stage's 0.26 um length. It keeps R with
* four times the gate area of a single diode and a quarter of its flicker
* noise. A single diode of twice the width and length sits 20 to 30 mV higher,
* because the longer device has the lower threshold, and the ring's gain to
* VBP then turns positive. That gain changes by about 5 % for each mV that VBP
* moves, so the pair is 5 % wider than twice the single diode, which holds VBP
* within 2.5 mV of the single diode's level across the lock span.
XMBT  BTAIL VBN   VSS   VSS sg13_lv_nmos w=7u    l=0.5u  ng=1
XMBI  VBP   VDD   BTAIL VSS sg13_lv_nmos w=1.74u l=0.2u  ng=1
XMBD  VBP   VBP   BDMID VDD sg13_lv_pmos w=4.55u l=0.26u ng=2 ; series pair for flicker noise, 5 % wide for VBP
XMBE  BDMID VBP   VDD   VDD sg13_lv_pmos w=4.55u l=0.26u ng=2 ; as XMBD

* ------------------------------------------------------------------------------
* Clamp on VBN
* ------------------------------------------------------------------------------

* A half-buffer replica of a sixteenth of a stage with its load gate at
* VCLAMP instead of a diode. KCLAMP stays near VDD while its tail sinks less
* than the load carries at VCTRL = VCLAMP. Beyond that, KCLAMP falls, XMKG
* lifts KG off its pull-down and XMKN sinks VBN, which holds the ring near
* its frequency at 0.30 V.
XMKT  KTAIL  VBN    VSS   VSS sg13_lv_nmos w=8u   l=0.5u  ng=1
XMKI  KCLAMP VDD    KTAIL VSS sg13_lv_nmos w=2u   l=0.2u  ng=1
XMKP  KCLAMP VCLAMP VDD   VDD sg13_lv_pmos w=2.5u l=0.26u ng=1

* KCLAMP is the clamp loop's dominant pole. Without this capacitor VBN and KG
* relax against each other with a 12 ns period once the clamp holds. Tied to
* VDD, it also keeps the clamp off while the supply ramps.
XCKC  KCLAMP VDD    cap_cmim w=26u l=26u

* KG rests at VSS inside the window, so XMKN leaks nothing into VBN there. A
* PMOS stealing at the mirror instead leaked enough to move the ring by 4 %
* under a supply sine.
XMKG  KG     KCLAMP VDD   VDD sg13_lv_pmos w=2u   l=0.26u ng=1
XRKG  KG     VSS    VSS rppd w=0.5u l=100u
XMKN  VBN    KG     VSS   VSS sg13_lv_nmos w=8u   l=0.13u ng=2 ; outdrives XMAC with its gate at 0 V

* VCLAMP is 0.225 of VDD, 5 uA through rppd
XRK1  VDD    VCLAMP VSS rppd w=0.5u l=358u
XRK2  VCLAMP VSS    VSS rppd w=0.5u l=104u

.ends biasgen
