* ------------------------------------------------------------------------------
* vco_stage.spice    Symmetric-load delay stage with switched band load
* ------------------------------------------------------------------------------

.subckt vco_stage INP INN OUTP OUTN VBP VBN B0 B1 VDD VSS

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------

XMT   TAIL VBN VSS  VSS sg13_lv_nmos w=128u l=0.5u  ng=16 ; wide for headroom at the slow corner, long against supply
XMIP  OUTN INP TAIL VSS sg13_lv_nmos w=32u  l=0.2u  ng=16 ; lower Vt than Lmin, keeps the tail saturated
XMIN  OUTP INN TAIL VSS sg13_lv_nmos w=32u  l=0.2u  ng=16

* ------------------------------------------------------------------------------
* Symmetric loads
* ------------------------------------------------------------------------------

XMLDN OUTN OUTN VDD VDD sg13_lv_pmos w=20u  l=0.26u ng=8 ; 0.59 mA tail at 1 GHz, 2x Lmin for flicker noise
XMLBN OUTN VBP  VDD VDD sg13_lv_pmos w=20u  l=0.26u ng=8
XMLDP OUTP OUTP VDD VDD sg13_lv_pmos w=20u  l=0.26u ng=8
XMLBP OUTP VBP  VDD VDD sg13_lv_pmos w=20u  l=0.26u ng=8

* ------------------------------------------------------------------------------
* Band capacitors
* ------------------------------------------------------------------------------

* Every capacitor returns to VDD, as the output swing does, so a supply step
* moves no charge through it. A low band bit turns its switch on. The switch
* resistance must stay far below the capacitor's reactance, because it falls
* as VDD rises and a larger share of the capacitor then loads the output.
* Band 0 sits lower than an even spacing would put it, so that the fast
* corner at 125 C still reaches 500 MHz 50 mV inside the window.
XCFN  OUTN VDD cap_cmim w=2.4u l=2.4u ; 9 fF, what the drawn wiring leaves of the 38 fF before it
XCFP  OUTP VDD cap_cmim w=2.4u l=2.4u
XC0N  OUTN C0N cap_cmim w=7.9u l=7.9u ; half of band 3's load
XC0P  OUTP C0P cap_cmim w=7.9u l=7.9u
XC1N  OUTN C1N cap_cmim w=11.9u l=11.95u ; 1.14 of band 3's load
XC1P  OUTP C1P cap_cmim w=11.9u l=11.95u
XS0N  C0N  B0 VDD VDD sg13_lv_pmos w=18u l=0.13u ng=9 ; Ron C near 1 % of the period at 500 MHz
XS0P  C0P  B0 VDD VDD sg13_lv_pmos w=18u l=0.13u ng=9
XS1N  C1N  B1 VDD VDD sg13_lv_pmos w=36u l=0.13u ng=18
XS1P  C1P  B1 VDD VDD sg13_lv_pmos w=36u l=0.13u ng=18

.ends vco_stage
