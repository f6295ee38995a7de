* ------------------------------------------------------------------------------
* vco.spice    Three-stage self-biased ring oscillator
* ------------------------------------------------------------------------------

.include biasgen.spice
.include vco_stage.spice

.subckt vco VCTRL VBP VBN B0 B1 OUTP OUTN VDD VSS

XBIAS VCTRL VBP VBN VDD VSS biasgen

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

* The last stage feeds back crossed to close the ring with one inversion.
XS1   OUTN  OUTP  A1P  A1N  VBP VBN B0 B1 VDD VSS vco_stage
XS2   A1P   A1N   A2P  A2N  VBP VBN B0 B1 VDD VSS vco_stage
XS3   A2P   A2N   OUTP OUTN VBP VBN B0 B1 VDD VSS vco_stage

.ends vco
