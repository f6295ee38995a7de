* ------------------------------------------------------------------------------
* preset.spice    Tapped ladder preset of the control voltage
* ------------------------------------------------------------------------------

.subckt preset PRESET TRACK C0 C1 C2 C3 C4 C5 VCTRL VBP TAP VDD VSS

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

XMIP    PRESETB PRESET  VDD     VDD  sg13_lv_pmos w=16u   l=0.13u ng=2 ; drives 480 um of pass gate
XMIN    PRESETB PRESET  VSS     VSS  sg13_lv_nmos w=8u    l=0.13u ng=1
XMDP    PRESETD PRESETB VDD     VDD  sg13_lv_pmos w=8u    l=0.13u ng=1
XMDN    PRESETD PRESETB VSS     VSS  sg13_lv_nmos w=4u    l=0.13u ng=1

* ladder enable, high while PRESET or TRACK is high
XMEP1   ENMID   PRESET  VDD     VDD  sg13_lv_pmos w=4u    l=0.13u ng=1
XMEP2   ENB     TRACK   ENMID   VDD  sg13_lv_pmos w=4u    l=0.13u ng=1
XMEN1   ENB     PRESET  VSS     VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMEN2   ENB     TRACK   VSS     VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMOP    EN      ENB     VDD     VDD  sg13_lv_pmos w=16u   l=0.13u ng=2 ; drives 160 um of switch gate
XMON    EN      ENB     VSS     VSS  sg13_lv_nmos w=8u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------

* Every resistor is an rppd of the same 0.5 um length, and one of n units is
* 1/n as wide, so the taps keep their fractions of VDD over the resistor
* corners and temperature. Tap k lies at (100.8 + k) / 302.4 of VDD, which is
* 0.400 V to 0.650 V in 3.97 mV steps at 1.2 V, with code 32 at 0.439 VDD.
*
* The ladder draws 2 mA, so a tap's own resistance is 150 ohm. With C1 at
* 128 pF, tap to VCTRL must stay near 400 ohm for a hop across the lock span
* to settle within 2 mV in 320 ns.
*
* Off, the switch at the bottom leaves every tap at VDD. A switch at the top
* would leave them at VSS while VDD ramps up, and the pass gates would then
* pull VCTRL to VSS before the ladder conducts.

* top, 138.6 units
XRT1    VDD     LT1     VSS  rppd w=10u   l=0.5u
XRT2    LT1     LT2     VSS  rppd w=10u   l=0.5u
XRT3    LT2     LT3     VSS  rppd w=10u   l=0.5u
XRT4    LT3     LT4     VSS  rppd w=10u   l=0.5u
XRT5    LT4     LT5     VSS  rppd w=10u   l=0.5u
XRT6    LT5     LT6     VSS  rppd w=10u   l=0.5u
XRT7    LT6     LT7     VSS  rppd w=10u   l=0.5u
XRT8    LT7     LT8     VSS  rppd w=10u   l=0.5u
XRT9    LT8     LT9     VSS  rppd w=10u   l=0.5u
XRT10   LT9     LT10    VSS  rppd w=10u   l=0.5u
XRT11   LT10    LT11    VSS  rppd w=10u   l=0.5u
XRT12   LT11    LT12    VSS  rppd w=10u   l=0.5u
XRT13   LT12    LT13    VSS  rppd w=10u   l=0.5u
XRT14   LT13    L63     VSS  rppd w=11.63u l=0.5u

* tapped section, one unit a code (2 ohm)
XRL63   L63     L62     VSS  rppd w=100u  l=0.5u
XRL62   L62     L61     VSS  rppd w=100u  l=0.5u
XRL61   L61     L60     VSS  rppd w=100u  l=0.5u
XRL60   L60     L59     VSS  rppd w=100u  l=0.5u
XRL59   L59     L58     VSS  rppd w=100u  l=0.5u
XRL58   L58     L57     VSS  rppd w=100u  l=0.5u
XRL57   L57     L56     VSS  rppd w=100u  l=0.5u
XRL56   L56     L55     VSS  rppd w=100u  l=0.5u
XRL55   L55     L54     VSS  rppd w=100u  l=0.5u
XRL54   L54     L53     VSS  rppd w=100u  l=0.5u
XRL53   L53     L52     VSS  rppd w=100u  l=0.5u
XRL52   L52     L51     VSS  rppd w=100u  l=0.5u
XRL51   L51     L50     VSS  rppd w=100u  l=0.5u
XRL50   L50     L49     VSS  rppd w=100u  l=0.5u
XRL49   L49     L48     VSS  rppd w=100u  l=0.5u
XRL48   L48     L47     VSS  rppd w=100u  l=0.5u
XRL47   L47     L46     VSS  rppd w=100u  l=0.5u
XRL46   L46     L45     VSS  rppd w=100u  l=0.5u
XRL45   L45     L44     VSS  rppd w=100u  l=0.5u
XRL44   L44     L43     VSS  rppd w=100u  l=0.5u
XRL43   L43     L42     VSS  rppd w=100u  l=0.5u
XRL42   L42     L41     VSS  rppd w=100u  l=0.5u
XRL41   L41     L40     VSS  rppd w=100u  l=0.5u
XRL40   L40     L39     VSS  rppd w=100u  l=0.5u
XRL39   L39     L38     VSS  rppd w=100u  l=0.5u
XRL38   L38     L37     VSS  rppd w=100u  l=0.5u
XRL37   L37     L36     VSS  rppd w=100u  l=0.5u
XRL36   L36     L35     VSS  rppd w=100u  l=0.5u
XRL35   L35     L34     VSS  rppd w=100u  l=0.5u
XRL34   L34     L33     VSS  rppd w=100u  l=0.5u
XRL33   L33     L32     VSS  rppd w=100u  l=0.5u
XRL32   L32     L31     VSS  rppd w=100u  l=0.5u
XRL31   L31     L30     VSS  rppd w=100u  l=0.5u
XRL30   L30     L29     VSS  rppd w=100u  l=0.5u
XRL29   L29     L28     VSS  rppd w=100u  l=0.5u
XRL28   L28     L27     VSS  rppd w=100u  l=0.5u
XRL27   L27     L26     VSS  rppd w=100u  l=0.5u
XRL26   L26     L25     VSS  rppd w=100u  l=0.5u
XRL25   L25     L24     VSS  rppd w=100u  l=0.5u
XRL24   L24     L23     VSS  rppd w=100u  l=0.5u
XRL23   L23     L22     VSS  rppd w=100u  l=0.5u
XRL22   L22     L21     VSS  rppd w=100u  l=0.5u
XRL21   L21     L20     VSS  rppd w=100u  l=0.5u
XRL20   L20     L19     VSS  rppd w=100u  l=0.5u
XRL19   L19     L18     VSS  rppd w=100u  l=0.5u
XRL18   L18     L17     VSS  rppd w=100u  l=0.5u
XRL17   L17     L16     VSS  rppd w=100u  l=0.5u
XRL16   L16     L15     VSS  rppd w=100u  l=0.5u
XRL15   L15     L14     VSS  rppd w=100u  l=0.5u
XRL14   L14     L13     VSS  rppd w=100u  l=0.5u
XRL13   L13     L12     VSS  rppd w=100u  l=0.5u
XRL12   L12     L11     VSS  rppd w=100u  l=0.5u
XRL11   L11     L10     VSS  rppd w=100u  l=0.5u
XRL10   L10     L9      VSS  rppd w=100u  l=0.5u
XRL9    L9      L8      VSS  rppd w=100u  l=0.5u
XRL8    L8      L7      VSS  rppd w=100u  l=0.5u
XRL7    L7      L6      VSS  rppd w=100u  l=0.5u
XRL6    L6      L5      VSS  rppd w=100u  l=0.5u
XRL5    L5      L4      VSS  rppd w=100u  l=0.5u
XRL4    L4      L3      VSS  rppd w=100u  l=0.5u
XRL3    L3      L2      VSS  rppd w=100u  l=0.5u
XRL2    L2      L1      VSS  rppd w=100u  l=0.5u
XRL1    L1      L0      VSS  rppd w=100u  l=0.5u

* bottom, 99 units and the switch
XRB0    L0      LB1     VSS  rppd w=11.11u l=0.5u
XRB1    LB1     LB2     VSS  rppd w=10u   l=0.5u
XRB2    LB2     LB3     VSS  rppd w=10u   l=0.5u
XRB3    LB3     LB4     VSS  rppd w=10u   l=0.5u
XRB4    LB4     LB5     VSS  rppd w=10u   l=0.5u
XRB5    LB5     LB6     VSS  rppd w=10u   l=0.5u
XRB6    LB6     LB7     VSS  rppd w=10u   l=0.5u
XRB7    LB7     LB8     VSS  rppd w=10u   l=0.5u
XRB8    LB8     LB9     VSS  rppd w=10u   l=0.5u
XRB9    LB9     LBOT    VSS  rppd w=10u   l=0.5u
XMPW    LBOT    EN      VSS     VSS  sg13_lv_nmos w=160u  l=0.13u ng=20 ; 3.6 ohm at tt, 1.8 units

* ------------------------------------------------------------------------------
* Code predecoders
* ------------------------------------------------------------------------------

* rows AN0 to AN7 from C2 to C0, columns BN0 to BN7 from C5 to C3, both low when selected
XINV0   C0B    C0    VDD VSS sg13g2_inv_1
XINV1   C1B    C1    VDD VSS sg13g2_inv_1
XINV2   C2B    C2    VDD VSS sg13g2_inv_1
XINV3   C3B    C3    VDD VSS sg13g2_inv_1
XINV4   C4B    C4    VDD VSS sg13g2_inv_1
XINV5   C5B    C5    VDD VSS sg13g2_inv_1

XROW0   AN0    C2B  C1B  C0B  VDD VSS sg13g2_nand3_1
XROW1   AN1    C2B  C1B  C0   VDD VSS sg13g2_nand3_1
XROW2   AN2    C2B  C1   C0B  VDD VSS sg13g2_nand3_1
XROW3   AN3    C2B  C1   C0   VDD VSS sg13g2_nand3_1
XROW4   AN4    C2   C1B  C0B  VDD VSS sg13g2_nand3_1
XROW5   AN5    C2   C1B  C0   VDD VSS sg13g2_nand3_1
XROW6   AN6    C2   C1   C0B  VDD VSS sg13g2_nand3_1
XROW7   AN7    C2   C1   C0   VDD VSS sg13g2_nand3_1

XCOL0   BN0    C5B  C4B  C3B  VDD VSS sg13g2_nand3_1
XCOL1   BN1    C5B  C4B  C3   VDD VSS sg13g2_nand3_1
XCOL2   BN2    C5B  C4   C3B  VDD VSS sg13g2_nand3_1
XCOL3   BN3    C5B  C4   C3   VDD VSS sg13g2_nand3_1
XCOL4   BN4    C5   C4B  C3B  VDD VSS sg13g2_nand3_1
XCOL5   BN5    C5   C4B  C3   VDD VSS sg13g2_nand3_1
XCOL6   BN6    C5   C4   C3B  VDD VSS sg13g2_nand3_1
XCOL7   BN7    C5   C4   C3   VDD VSS sg13g2_nand3_1

* ------------------------------------------------------------------------------
* Tap selector
* ------------------------------------------------------------------------------

* One NMOS joins the selected tap to TAP. A PMOS beside it would conduct
* nothing below about 0.5 V and little at the top taps, so the NMOS widens
* with the tap voltage instead, keeping each switch near 100 ohm at the slow
* corner. Its gate S is the NOR of its row and column, and the eight NORs of
* a column share the series PMOS.

XMCP0   CP0     BN0     VDD     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMCP1   CP1     BN1     VDD     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMCP2   CP2     BN2     VDD     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMCP3   CP3     BN3     VDD     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMCP4   CP4     BN4     VDD     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMCP5   CP5     BN5     VDD     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMCP6   CP6     BN6     VDD     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMCP7   CP7     BN7     VDD     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1

* codes 0 to 15
XMRP0   S0      AN0     CP0     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA0   S0      AN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB0   S0      BN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS0    TAP     S0      L0      VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP1   S1      AN1     CP0     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA1   S1      AN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB1   S1      BN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS1    TAP     S1      L1      VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP2   S2      AN2     CP0     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA2   S2      AN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB2   S2      BN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS2    TAP     S2      L2      VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP3   S3      AN3     CP0     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA3   S3      AN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB3   S3      BN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS3    TAP     S3      L3      VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP4   S4      AN4     CP0     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA4   S4      AN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB4   S4      BN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS4    TAP     S4      L4      VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP5   S5      AN5     CP0     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA5   S5      AN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB5   S5      BN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS5    TAP     S5      L5      VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP6   S6      AN6     CP0     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA6   S6      AN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB6   S6      BN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS6    TAP     S6      L6      VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP7   S7      AN7     CP0     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA7   S7      AN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB7   S7      BN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS7    TAP     S7      L7      VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP8   S8      AN0     CP1     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA8   S8      AN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB8   S8      BN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS8    TAP     S8      L8      VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP9   S9      AN1     CP1     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA9   S9      AN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB9   S9      BN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS9    TAP     S9      L9      VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP10  S10     AN2     CP1     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA10  S10     AN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB10  S10     BN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS10   TAP     S10     L10     VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP11  S11     AN3     CP1     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA11  S11     AN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB11  S11     BN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS11   TAP     S11     L11     VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP12  S12     AN4     CP1     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA12  S12     AN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB12  S12     BN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS12   TAP     S12     L12     VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP13  S13     AN5     CP1     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA13  S13     AN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB13  S13     BN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS13   TAP     S13     L13     VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP14  S14     AN6     CP1     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA14  S14     AN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB14  S14     BN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS14   TAP     S14     L14     VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

XMRP15  S15     AN7     CP1     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA15  S15     AN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB15  S15     BN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS15   TAP     S15     L15     VSS  sg13_lv_nmos w=48u   l=0.13u ng=6

* codes 16 to 31
XMRP16  S16     AN0     CP2     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA16  S16     AN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB16  S16     BN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS16   TAP     S16     L16     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP17  S17     AN1     CP2     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA17  S17     AN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB17  S17     BN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS17   TAP     S17     L17     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP18  S18     AN2     CP2     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA18  S18     AN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB18  S18     BN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS18   TAP     S18     L18     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP19  S19     AN3     CP2     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA19  S19     AN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB19  S19     BN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS19   TAP     S19     L19     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP20  S20     AN4     CP2     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA20  S20     AN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB20  S20     BN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS20   TAP     S20     L20     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP21  S21     AN5     CP2     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA21  S21     AN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB21  S21     BN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS21   TAP     S21     L21     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP22  S22     AN6     CP2     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA22  S22     AN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB22  S22     BN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS22   TAP     S22     L22     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP23  S23     AN7     CP2     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA23  S23     AN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB23  S23     BN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS23   TAP     S23     L23     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP24  S24     AN0     CP3     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA24  S24     AN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB24  S24     BN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS24   TAP     S24     L24     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP25  S25     AN1     CP3     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA25  S25     AN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB25  S25     BN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS25   TAP     S25     L25     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP26  S26     AN2     CP3     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA26  S26     AN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB26  S26     BN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS26   TAP     S26     L26     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP27  S27     AN3     CP3     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA27  S27     AN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB27  S27     BN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS27   TAP     S27     L27     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP28  S28     AN4     CP3     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA28  S28     AN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB28  S28     BN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS28   TAP     S28     L28     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP29  S29     AN5     CP3     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA29  S29     AN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB29  S29     BN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS29   TAP     S29     L29     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP30  S30     AN6     CP3     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA30  S30     AN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB30  S30     BN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS30   TAP     S30     L30     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

XMRP31  S31     AN7     CP3     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA31  S31     AN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB31  S31     BN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS31   TAP     S31     L31     VSS  sg13_lv_nmos w=64u   l=0.13u ng=8

* codes 32 to 47
XMRP32  S32     AN0     CP4     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA32  S32     AN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB32  S32     BN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS32   TAP     S32     L32     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP33  S33     AN1     CP4     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA33  S33     AN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB33  S33     BN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS33   TAP     S33     L33     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP34  S34     AN2     CP4     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA34  S34     AN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB34  S34     BN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS34   TAP     S34     L34     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP35  S35     AN3     CP4     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA35  S35     AN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB35  S35     BN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS35   TAP     S35     L35     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP36  S36     AN4     CP4     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA36  S36     AN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB36  S36     BN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS36   TAP     S36     L36     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP37  S37     AN5     CP4     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA37  S37     AN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB37  S37     BN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS37   TAP     S37     L37     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP38  S38     AN6     CP4     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA38  S38     AN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB38  S38     BN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS38   TAP     S38     L38     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP39  S39     AN7     CP4     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA39  S39     AN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB39  S39     BN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS39   TAP     S39     L39     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP40  S40     AN0     CP5     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA40  S40     AN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB40  S40     BN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS40   TAP     S40     L40     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP41  S41     AN1     CP5     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA41  S41     AN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB41  S41     BN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS41   TAP     S41     L41     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP42  S42     AN2     CP5     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA42  S42     AN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB42  S42     BN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS42   TAP     S42     L42     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP43  S43     AN3     CP5     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA43  S43     AN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB43  S43     BN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS43   TAP     S43     L43     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP44  S44     AN4     CP5     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA44  S44     AN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB44  S44     BN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS44   TAP     S44     L44     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP45  S45     AN5     CP5     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA45  S45     AN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB45  S45     BN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS45   TAP     S45     L45     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP46  S46     AN6     CP5     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA46  S46     AN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB46  S46     BN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS46   TAP     S46     L46     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

XMRP47  S47     AN7     CP5     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA47  S47     AN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB47  S47     BN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS47   TAP     S47     L47     VSS  sg13_lv_nmos w=112u  l=0.13u ng=14

* codes 48 to 63
XMRP48  S48     AN0     CP6     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA48  S48     AN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB48  S48     BN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS48   TAP     S48     L48     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP49  S49     AN1     CP6     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA49  S49     AN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB49  S49     BN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS49   TAP     S49     L49     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP50  S50     AN2     CP6     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA50  S50     AN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB50  S50     BN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS50   TAP     S50     L50     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP51  S51     AN3     CP6     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA51  S51     AN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB51  S51     BN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS51   TAP     S51     L51     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP52  S52     AN4     CP6     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA52  S52     AN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB52  S52     BN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS52   TAP     S52     L52     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP53  S53     AN5     CP6     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA53  S53     AN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB53  S53     BN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS53   TAP     S53     L53     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP54  S54     AN6     CP6     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA54  S54     AN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB54  S54     BN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS54   TAP     S54     L54     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP55  S55     AN7     CP6     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA55  S55     AN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB55  S55     BN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS55   TAP     S55     L55     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP56  S56     AN0     CP7     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA56  S56     AN0     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB56  S56     BN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS56   TAP     S56     L56     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP57  S57     AN1     CP7     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA57  S57     AN1     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB57  S57     BN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS57   TAP     S57     L57     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP58  S58     AN2     CP7     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA58  S58     AN2     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB58  S58     BN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS58   TAP     S58     L58     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP59  S59     AN3     CP7     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA59  S59     AN3     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB59  S59     BN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS59   TAP     S59     L59     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP60  S60     AN4     CP7     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA60  S60     AN4     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB60  S60     BN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS60   TAP     S60     L60     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP61  S61     AN5     CP7     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA61  S61     AN5     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB61  S61     BN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS61   TAP     S61     L61     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP62  S62     AN6     CP7     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA62  S62     AN6     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB62  S62     BN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS62   TAP     S62     L62     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

XMRP63  S63     AN7     CP7     VDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMRA63  S63     AN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRB63  S63     BN7     VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMS63   TAP     S63     L63     VSS  sg13_lv_nmos w=224u  l=0.13u ng=28

* ------------------------------------------------------------------------------
* Pass gates
* ------------------------------------------------------------------------------

* TAP rests about a threshold below VDD while the ladder is off. One PMOS
* from TAP would then sit near zero gate voltage and leak tens of nA onto
* VCTRL at the slow corner, and more with fast devices at 125 C. The PMOS
* path is therefore split, and MIDP is held at VSS, so the PMOS at VCTRL keeps
* its gate 0.5 V or more above its source. That PMOS is the narrower of the
* two, because its gate-induced drain leakage still reaches VCTRL (9 nA at
* the slow corner). The NMOS gate lies at least 0.38 V below VCTRL.
XMPN    VCTRL   PRESETD TAP     VSS  sg13_lv_nmos w=120u  l=0.13u ng=15
XMPP1   MIDP    PRESETB TAP     VDD  sg13_lv_pmos w=360u  l=0.13u ng=45
XMPP2   VCTRL   PRESETB MIDP    VDD  sg13_lv_pmos w=120u  l=0.13u ng=15
XMPC    MIDP    PRESETB VSS     VSS  sg13_lv_nmos w=1u    l=0.13u ng=1

* The bias generator drives VBP from its replica, so this switch is kept weak
* and only helps VBP off the rail before the replica conducts.
XMBN    VBP     PRESETD TAP     VSS  sg13_lv_nmos w=0.3u  l=2u    ng=1 ; about 20 kohm

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCWTAP     TAP     VSS cparasitic c=20f
XCWMIDP    MIDP    VSS cparasitic c=3f
XCWPRESETB PRESETB VSS cparasitic c=5f
XCWPRESETD PRESETD VSS cparasitic c=5f
XCWEN      EN      VSS cparasitic c=5f
XCWAN0     AN0     VSS cparasitic c=3f
XCWAN1     AN1     VSS cparasitic c=3f
XCWAN2     AN2     VSS cparasitic c=3f
XCWAN3     AN3     VSS cparasitic c=3f
XCWAN4     AN4     VSS cparasitic c=3f
XCWAN5     AN5     VSS cparasitic c=3f
XCWAN6     AN6     VSS cparasitic c=3f
XCWAN7     AN7     VSS cparasitic c=3f
XCWBN0     BN0     VSS cparasitic c=3f
XCWBN1     BN1     VSS cparasitic c=3f
XCWBN2     BN2     VSS cparasitic c=3f
XCWBN3     BN3     VSS cparasitic c=3f
XCWBN4     BN4     VSS cparasitic c=3f
XCWBN5     BN5     VSS cparasitic c=3f
XCWBN6     BN6     VSS cparasitic c=3f
XCWBN7     BN7     VSS cparasitic c=3f

.ends preset
