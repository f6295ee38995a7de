Pitvane preset bench
* ------------------------------------------------------------------------------
* preset.sp    Preset ladder taps, hop settling and leakage
* ------------------------------------------------------------------------------

.include ../circuits/preset.spice
.include ../circuits/filter.spice
.include ../circuits/pumps.spice
.include ../circuits/biasgen.spice
.include ../circuits/vcmp.spice
.include sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Bench settings
* ------------------------------------------------------------------------------

.param sweep  = 1
.param loads  = 0
.param ftrack = 1
.param vforce = 0.5
.param thop   = 10n
.param thold  = 420n
.param tgap   = 20n
.param tedge  = 100p
.csparam supply = {vdd}
.csparam hop    = {thop}
.csparam hold   = {thold}
.csparam gap    = {tgap}

VDD   vdd   0   {vdd}
VDDP  vddp  0   {vdd}

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* The DC sweep steps the code with VCODE, a quarter above each whole code so
* that no bit's floor sits on its step.
.if (sweep == 1)
VCODE code  0   0.25
BC0   c0s   0   v = {vdd} * (floor(v(code)) - 2 * floor(v(code) / 2))
BC1   c1s   0   v = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
BC2   c2s   0   v = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
BC3   c3s   0   v = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
BC4   c4s   0   v = {vdd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
BC5   c5s   0   v = {vdd} * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
VPRE  prein 0   0

* Code 0 to 63 as PRESET rises at thop, PRESET low after thold, then 63 to 0
* as PRESET rises again at tdown
.else
.param tdown = {thop + thold + tgap}
VHOP  hopin 0   pwl(0 0 {thop} 0 {thop + tedge} {vdd} {tdown} {vdd} {tdown + tedge} 0)
VPRE  prein 0   pwl(0 0 {thop} 0 {thop + tedge} {vdd} {thop + thold} {vdd}
+                   {thop + thold + tedge} 0 {tdown} 0 {tdown + tedge} {vdd})
VHOP0 c0s   hopin 0
VHOP1 c1s   hopin 0
VHOP2 c2s   hopin 0
VHOP3 c3s   hopin 0
VHOP4 c4s   hopin 0
VHOP5 c5s   hopin 0
.endif
VTRK  trks  0   {vdd * ftrack}

* code bits and TRACK through 1 kohm, PRESET through two kit inverters
RC0   c0s   c0    1k
RC1   c1s   c1    1k
RC2   c2s   c2    1k
RC3   c3s   c3    1k
RC4   c4s   c4    1k
RC5   c5s   c5    1k
RTRK  trks  track 1k
XPREA prea  prein vdd 0 sg13g2_inv_1
XPREB preset prea vdd 0 sg13g2_inv_2

* ------------------------------------------------------------------------------
* Preset with its loads as in the loop
* ------------------------------------------------------------------------------

* VPIN reads the preset's own share of the current onto VCTRL.
XPRESET preset track c0 c1 c2 c3 c4 c5 vpin vbp tap vddp 0 preset
VPIN    vctrl vpin 0
XWTAP   tap   0 cparasitic c=10f

* The tap sweep leaves out the loads, which hold no DC current while the
* pass gates are open and make every point of the sweep fall back to gmin
* stepping.
.if (loads == 1)
XFILTER vctrl vbp vdd filter
XBIAS   vctrl vbp vbn vdd 0 biasgen
XPUMPS  up upb dn dnb vctrl vbp vbn 0 0 vdd 0 pumps

* idle pumps
RUP     up    0   1k
RDN     dn    0   1k
RUPB    upb   vdd 1k
RDNB    dnb   vdd 1k

* Gate loads of the ring on VBN (three tails) and VBP (six load devices)
XRTAIL1 0   vbn 0   0   sg13_lv_nmos w=128u l=0.5u  ng=20
XRTAIL2 0   vbn 0   0   sg13_lv_nmos w=128u l=0.5u  ng=20
XRTAIL3 0   vbn 0   0   sg13_lv_nmos w=128u l=0.5u  ng=20
XRLOAD1 vdd vbp vdd vdd sg13_lv_pmos w=20u  l=0.26u ng=4
XRLOAD2 vdd vbp vdd vdd sg13_lv_pmos w=20u  l=0.26u ng=4
XRLOAD3 vdd vbp vdd vdd sg13_lv_pmos w=20u  l=0.26u ng=4
XRLOAD4 vdd vbp vdd vdd sg13_lv_pmos w=20u  l=0.26u ng=4
XRLOAD5 vdd vbp vdd vdd sg13_lv_pmos w=20u  l=0.26u ng=4
XRLOAD6 vdd vbp vdd vdd sg13_lv_pmos w=20u  l=0.26u ng=4

* The comparator on VCTRL and TAP, clocked only while TRACK is high (REF
* taken high)
XCKAND  cmpclk vdd track vdd 0 sg13g2_and2_1
XCMP    cmpclk vctrl tap cmp vdd 0 vcmp
CCMP    cmp   0   5f

XWCTRL  vctrl 0 cparasitic c=15f
XWVBP   vbp   0 cparasitic c=15f
XWVBN   vbn   0 cparasitic c=15f
.endif

* VCTRL is held at VFORCE through SFORCE in the DC runs and in the operating
* point of the hop run, whose switch then opens at 0.1 ns.
.model forceswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15
VFORCE vforce  0 {vforce}
.if (sweep == 1)
VFON   forceon 0 1
.else
VFON   forceon 0 pwl(0 1 0.1n 0)
.endif
SFORCE vctrl vforce forceon 0 forceswitch

.options rshunt=1e12

.control
set num_threads=1

setplot const
let taplow = 0
let taphigh = 0
let leakage = 0
let leakpreset = 0
let tup = 1000
let tdown = 1000
let k = 0
let low = 0
let high = 0
let leaklow = 0
let leakhigh = 0
let ownlow = 0
let ownhigh = 0
let tstop = hop + 2 * hold + gap
let tback = hop + hold + gap

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------

* TRACK high and PRESET low, as the comparator sees them. The default
* tolerance leaves each tap up to 0.5 mV off, a tenth of a step.
option reltol=1e-6 vntol=1e-8
dc VCODE 0.25 63.25 1
let taps = v(tap)
let ladder = -i(vddp)
let n = length(taps)
let steps = taps[1,n-1] - taps[0,n-2]
let k = 0
while k lt n
  let value = taps[k]
  echo "tap_$&k = $&value"
  let k = k + 1
end
let monotonic = 0
if n eq 64
  if vecmin(steps) gt 0
    let monotonic = 1
  end
end
let stepmin = vecmin(steps) * 1e3
let stepmax = vecmax(steps) * 1e3
let laddermax = vecmax(ladder) * 1e3
echo "monotonic = $&monotonic"
echo "step_min_mv = $&stepmin"
echo "step_max_mv = $&stepmax"
echo "ladder_ma = $&laddermax"
let taplow = taps[0]
let taphigh = taps[n-1]

* ------------------------------------------------------------------------------
* Leakage
* ------------------------------------------------------------------------------

* PRESET and TRACK low with VCTRL held at either end of the lock span. VFORCE
* carries the leakage of everything on VCTRL, VPIN the preset's share.
alterparam ftrack = 0
alterparam loads = 1
reset
option reltol=1e-3 vntol=1e-6
let low = 0.40
let high = supply - 0.55
alter VFORCE dc = $&low
op
let leaklow = abs(i(vforce)) * 1e9
let ownlow = abs(i(vpin)) * 1e9
echo "leakage_low_na = $&leaklow"
echo "leakage_low_preset_na = $&ownlow"
alter VFORCE dc = $&high
op
let leakhigh = abs(i(vforce)) * 1e9
let ownhigh = abs(i(vpin)) * 1e9
echo "leakage_high_na = $&leakhigh"
echo "leakage_high_preset_na = $&ownhigh"
let leakage = max(leaklow, leakhigh)
let leakpreset = max(ownlow, ownhigh)
echo "leakage_na = $&leakage"
echo "leakage_preset_na = $&leakpreset"

* ------------------------------------------------------------------------------
* Hops
* ------------------------------------------------------------------------------

* VCTRL rests at code 0's tap with the ladder off. The settling time runs from
* PRESET's rise to the last time point more than 2 mV from the new tap. A hop
* still outside at the end of its hold reads 1000 ns.
alterparam sweep = 0
alterparam vforce = $&taplow
reset
option reltol=1e-4 vntol=1e-6

* Steps of up to 1 ns. The truncation error already holds them under that
* while VCTRL slews, and the settling times moved by under 0.7 % against a
* 0.5 ns limit.
tran 0.5n $&tstop 0 1n
let errup = abs(v(vctrl) - taphigh)
let errdown = abs(v(vctrl) - taplow)
let upend = (time gt hop + hold - 5n) & (time lt hop + hold)
let downend = time gt tstop - 5n
if vecmax(upend * errup) lt 2m
  let outside = (time gt hop) & (time lt hop + hold) & (errup gt 2m)
  let tup = (vecmax(outside * time) - hop) * 1e9
end
if vecmax(downend * errdown) lt 2m
  let outside = (time gt tback) & (errdown gt 2m)
  let tdown = (vecmax(outside * time) - tback) * 1e9
end
let missup = vecmax(upend * errup) * 1e3
let missdown = vecmax(downend * errdown) * 1e3
echo "hold_end_up_mv = $&missup"
echo "hold_end_down_mv = $&missdown"
let settle = tup
if tdown gt settle
  let settle = tdown
end
echo "settle_up_ns = $&tup"
echo "settle_down_ns = $&tdown"
echo "settle_ns = $&settle"
.endc

.end
