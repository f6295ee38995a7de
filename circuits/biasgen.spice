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
XMAC  VBN   VCTRL VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8 ; servo well above 10 MHz for supply tracking
XMAR  MIRR  REP   VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8 ; input at the replica output
XMAD  MIRR  MIRR  VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8
XMAM  VBN   MIRR  VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8

* ------------------------------------------------------------------------------
* Half-buffer replica, half of a stage
* ------------------------------------------------------------------------------

XMRT  RTAIL VBN   VSS   VSS sg13_lv_nmos w=64u  l=0.5u  ng=8
XMRI  REP   VDD   RTAIL VSS sg13_lv_nmos w=16u  l=0.2u  ng=8
XMRD  REP   REP   VDD   VDD sg13_lv_pmos w=10u  l=0.26u ng=4
XMRB  REP   VCTRL VDD   VDD sg13_lv_pmos w=10u  l=0.26u ng=4

* ------------------------------------------------------------------------------
* VBP replica, one sixteenth of a stage
* ------------------------------------------------------------------------------

* Its diode resistance is the loop filter resistor R.
XMBT  BTAIL VBN   VSS   VSS sg13_lv_nmos w=8u   l=0.5u  ng=1
XMBI  VBP   VDD   BTAIL VSS sg13_lv_nmos w=2u   l=0.2u  ng=1
XMBD  VBP   VBP   VDD   VDD sg13_lv_pmos w=2.5u l=0.26u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCWN  VBN   VSS cparasitic c=5f
XCWP  VBP   VSS cparasitic c=5f
XCWR  REP   VSS cparasitic c=2f
XCWM  MIRR  VSS cparasitic c=1f
XCWRT RTAIL VSS cparasitic c=1f
XCWBT BTAIL VSS cparasitic c=1f

.ends biasgen
