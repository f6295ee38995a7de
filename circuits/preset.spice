* ------------------------------------------------------------------------------
* preset.spice    Mid-window preset of the control voltage
* ------------------------------------------------------------------------------

.subckt preset PRESET VCTRL VBP VDD VSS

XMIP  PRESETB PRESET  VDD   VDD sg13_lv_pmos w=4u    l=0.13u ng=2 ; drives 80 um of switch gate
XMIN  PRESETB PRESET  VSS   VSS sg13_lv_nmos w=2u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------

* Each divider sets 0.438 VDD, mid-window at 1.2 V (0.525 V) and within 6 mV
* of (VDD - 0.15 V)/2 at either supply end, and draws 1 mA only while PRESET
* is high. Off, TAPN rests at VDD and TAPP at VSS, which keeps each
* pass switch below its source by VCTRL or VDD - VCTRL and so far from
* subthreshold conduction.
XRNT  VDD     TAPN    VSS   rppd w=4u l=9.5u  ; 630 ohm
XRNB  TAPN    BOTN    VSS   rppd w=4u l=6.87u ; trimmed for the switch below
XMNB  BOTN    PRESET  VSS   VSS sg13_lv_nmos w=20u   l=0.13u ng=4 ; 30 ohm on

XMPT  TOPP    PRESETB VDD   VDD sg13_lv_pmos w=40u   l=0.13u ng=8 ; 35 ohm on
XRPT  TOPP    TAPP    VSS   rppd w=4u l=11.54u ; trimmed for the switch above
XRPB  TAPP    VSS     VSS   rppd w=4u l=9.5u

* ------------------------------------------------------------------------------
* Pass switches
* ------------------------------------------------------------------------------

* 80 pF settles to 10 mV within 0.15 us from either rail. The NMOS carries the
* low start and the PMOS the high start.
XMCN  VCTRL   PRESET  TAPN  VSS sg13_lv_nmos w=40u   l=0.13u ng=4 ; 150 ohm at mid-rail
XMCP  VCTRL   PRESETB TAPP  VDD sg13_lv_pmos w=40u   l=0.13u ng=4

* The bias generator drives VBP from its replica, so this switch is kept weak
* and only helps VBP off the rail before the replica conducts.
XMBN  VBP     PRESET  TAPN  VSS sg13_lv_nmos w=0.3u  l=2u    ng=1 ; about 20 kohm

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCWTN TAPN    VSS     cparasitic c=5f
XCWTP TAPP    VSS     cparasitic c=5f
XCWPB PRESETB VSS     cparasitic c=3f

.ends preset
