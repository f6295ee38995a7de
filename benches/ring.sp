Pitvane ring top with its loop loads
* ------------------------------------------------------------------------------
* ring.sp    Fastest band at the window bottom, loaded as in the loop
* ------------------------------------------------------------------------------

.include ../circuits/vco.spice
.include ../circuits/d2s.spice
.include ../circuits/mmd.spice
.include ../circuits/clkgate.spice
.include sg13g2_stdcell.spice

.param vbot = 0.35

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VSUP  vdd   0 {vdd}

* ngspice finds no operating point for the TSPC cells at full supply, so the
* divider and gate ramp from 0 V.
VDIV  vddiv 0 pwl(0 0 1n {vdd})

* ------------------------------------------------------------------------------
* Control voltage, band and divider codes
* ------------------------------------------------------------------------------

* VDD - VCTRL is held, as C1 holds it
VCTRLS vdd   vctrls {vdd - vbot}
RCTRL  vctrls vctrl 1k

* Both band bits high switch every band capacitor off. Divider at N = 20.
RB0   b0    vdd   1k
RB1   b1    vdd   1k
RP0   p0    0     1k
RP1   p1    0     1k
RP2   p2    vddiv 1k
RP3   p3    0     1k
REXT  ext   0     1k
RDRST drst  0     1k
REN   en    vddiv 1k

* The ring rests at its balance point, so a 20 fC kick starts it
IKICK outp outn pulse(0 100u 0.3n 50p 50p 200p)

* ------------------------------------------------------------------------------
* Oscillator and its loads in the loop
* ------------------------------------------------------------------------------

XVCO  vctrl vbp vbn b0 b1 outp outn vdd 0 vco
XBUF  outp outn clk vdd 0 d2s
XDIV  clk p0 p1 p2 p3 ext drst fb vddiv 0 mmd
XGATE clk en tclk vddiv 0 clkgate

* Cp on VBP, the pumps' gates on VBN, the tile and the PFD input
XCP   vbp vdd cap_cmim w=32.6u l=32.6u
CPUMP vbn 0 25f
CTCLK tclk 0 50f
CFB   fb  0 5f

* wire loads between blocks
XWCTRL vctrl 0 cparasitic c=15f
XWVBP  vbp   0 cparasitic c=15f
XWVBN  vbn   0 cparasitic c=15f
XWOUTP outp  0 cparasitic c=4f
XWOUTN outn  0 cparasitic c=4f
XWCLK  clk   0 cparasitic c=6f
XWFB   fb    0 cparasitic c=4f
XWTCLK tclk  0 cparasitic c=4f

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

* 5 ps steps hold 50 a cycle up to 4 GHz. Edges are counted from 6 ns, after
* the bias and the clamp have settled, over the last 6 ns.
.control
set num_threads=1
option method=trap
tran 5p 12n
let diff = v(outp) - v(outn)
meas tran tfirst when diff=0 rise=1 td=6n
meas tran tlast  when diff=0 rise=last
let npt     = length(diff)
let before  = diff[0,npt-2]
let after   = diff[1,npt-1]
let tafter  = time[1,npt-1]
let tbefore = time[0,npt-2]
let edges   = (before lt 0) & (after ge 0) & (tafter ge tfirst) & (tbefore lt tlast)
let count   = mean(edges) * length(edges)
let fmax    = (count - 1) / (tlast - tfirst) / 1e6
echo "fmax_mhz = $&fmax"
meas tran vbn_v avg v(vbn) from=6n to=12n
.endc

.end
