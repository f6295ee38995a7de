Pitvane divider bench
* ------------------------------------------------------------------------------
* divider.sp    Divider count at every ratio
* ------------------------------------------------------------------------------

.include ../circuits/vco.spice
.include ../circuits/d2s.spice
.include ../circuits/mmd.spice
.include sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Bench settings
* ------------------------------------------------------------------------------

.param ratios  = 0
.param fclk    = 3e9
.param tramp   = 1n
.param tedge   = 50p
.param period  = {1/fclk}
.csparam supply = {vdd}

VSUP  vdd   0   {vdd}

* ------------------------------------------------------------------------------
* Clamped top of the ring
* ------------------------------------------------------------------------------

* Band 3 with VCTRL at 0 V, where the clamp holds the ring. Cp and the pumps'
* gate load stand for the filter and pumps. CLK carries the divider and gate
* inputs as a capacitor.
.if (ratios == 0)
VCTRL  vctrl 0   0
RB0    vdd   b0  1k
RB1    vdd   b1  1k

XVCO   vctrl vbp vbn b0 b1 outp outn vdd 0 vco
XBUF   outp outn clk vdd 0 d2s
XCP    vbp   vdd cap_cmim w=32.6u l=32.6u
CPUMPS vbn   0   25f
CDIVIN clk   0   20f

* The ring rests at its balanced operating point, so a 20 fC differential
* kick at 0.3 ns starts it.
IKICK  outp outn pulse(0 100u 0.3n 50p 50p 200p)

XWCTRL vctrl 0   cparasitic c=15f
XWVBP  vbp   0   cparasitic c=15f
XWVBN  vbn   0   cparasitic c=15f
XWOUTP outp  0   cparasitic c=4f
XWOUTN outn  0   cparasitic c=4f
XWCLK  clk   0   cparasitic c=6f

* ------------------------------------------------------------------------------
* One divider stepped through every ratio
* ------------------------------------------------------------------------------

.else

* The divider has its own supply, which ramps from 0 V, because ngspice
* finds no operating point for its TSPC cells at full supply.
VDIV   vddiv 0     pwl(0 0 {tramp} {vdd})

* Each ratio starts at s<N>, a change at an unknown phase of the count. A
* step lasts the longest count that a mix of old and new bits can give, three
* counts at the new ratio and one period for the FB delay. A fault that
* lengthens a count overruns its own step only, which then fails.
.param s10  = 2n
.param s11  = {s10 + (10 + 3*10 + 1) * period}
.param s12  = {s11 + (11 + 3*11 + 1) * period}
.param s13  = {s12 + (15 + 3*12 + 1) * period}
.param s14  = {s13 + (13 + 3*13 + 1) * period}
.param s15  = {s14 + (15 + 3*14 + 1) * period}
.param s16  = {s15 + (15 + 3*15 + 1) * period}
.param s17  = {s16 + (23 + 3*16 + 1) * period}
.param s18  = {s17 + (17 + 3*17 + 1) * period}
.param s19  = {s18 + (19 + 3*18 + 1) * period}
.param s20  = {s19 + (19 + 3*19 + 1) * period}
.param send = {s20 + (23 + 3*20 + 1) * period}

* N = 16 + P with EXT low, N = 8 + P with EXT high. The control block reads
* the step starts back from VP0's points, so P0 changes at every step.
VP0    p0s   0     pwl(0 0 {s11} 0 {s11+tedge} {vdd} {s12} {vdd} {s12+tedge} 0
+                      {s13} 0 {s13+tedge} {vdd} {s14} {vdd} {s14+tedge} 0
+                      {s15} 0 {s15+tedge} {vdd} {s16} {vdd} {s16+tedge} 0
+                      {s17} 0 {s17+tedge} {vdd} {s18} {vdd} {s18+tedge} 0
+                      {s19} 0 {s19+tedge} {vdd} {s20} {vdd} {s20+tedge} 0
+                      {send} 0)
VP1    p1s   0     pwl(0 0 {tramp} {vdd} {s12} {vdd} {s12+tedge} 0
+                      {s14} 0 {s14+tedge} {vdd} {s16} {vdd} {s16+tedge} 0
+                      {s18} 0 {s18+tedge} {vdd} {s20} {vdd} {s20+tedge} 0)
VP2    p2s   0     pwl(0 0 {s12} 0 {s12+tedge} {vdd} {s16} {vdd} {s16+tedge} 0
+                      {s20} 0 {s20+tedge} {vdd})
VEXT   exts  0     pwl(0 0 {tramp} {vdd} {s16} {vdd} {s16+tedge} 0)

* levels through 1 kohm
RP0    p0s   p0    1k
RP1    p1s   p1    1k
RP2    p2s   p2    1k
RP3    0     p3    1k
REXT   exts  ext   1k

* The divider's clock comes through a kit inverter pair, as from the buffer
* in the loop. The source is a sine because a pulse's four breakpoints a
* period cost half as many time points again. The capacitor stands for the
* clock gate's three clock pins.
VCLK   clkin 0     sin({vdd/2} {vdd/2} {fclk})
XDRVA  clkb  clkin vdd 0 sg13g2_inv_1
XDRVB  clk   clkb  vdd 0 sg13g2_inv_2
XDIV   clk   p0 p1 p2 p3 ext drst fb vddiv 0 mmd
RDRST  drst  0     1k
CGATE  clk   0     8f

* PFD input and wire loads
CFB    fb    0     5f
XWCLK  clk   0     cparasitic c=6f
XWFB   fb    0     cparasitic c=4f

.endif

.control
set num_threads=1
option method=trap
option klu

setplot const
let ftop = 0
let fin = 0
let margin = 0
let ratiosok = 1
let fset = 0

* ------------------------------------------------------------------------------
* Clamped top
* ------------------------------------------------------------------------------

* The bias rings for about 2 ns after the kick. Four CLK periods from 2.5 ns
* read within 0.4 % of ten periods from 4 ns at tt, slow and fast.
tran 4p 6n
let vdd0 = v(vdd)[0]
let level = v(clk) - vdd0 / 2
let npt = length(level)
let before = level[0,npt-2]
let after = level[1,npt-1]
let tbefore = time[0,npt-2]
let edges = (before lt 0) & (after ge 0) & (tbefore gt 2.5n)
let count = mean(edges) * length(edges)
if count gt 4.5
  meas tran tfirst when level=0 rise=1 td=2.5n
  meas tran tlast when level=0 rise=5 td=2.5n
  let ftop = 4 / (tlast - tfirst)
end
let ftopmhz = ftop / 1e6
echo "ftop_mhz = $&ftopmhz"

* ------------------------------------------------------------------------------
* Every ratio at 1.12 times the clamped top
* ------------------------------------------------------------------------------

let fset = 1.12 * ftop
if ftop gt 0
  alterparam ratios=1
  alterparam fclk=$&fset
  reset

  * At most 12.5 steps a cycle. The counts are whole numbers and the clock
  * is read from its crossings, so 25 steps a cycle gave the same figures at
  * twice the cost.
  let tstep = 0.08 / fset
  let tstop = @vp0[pwl][42]
  tran $&tstep $&tstop

  let vdd0 = v(vdd)[0]
  let level = v(clk) - vdd0 / 2
  let npt = length(level)
  let before = level[0,npt-2]
  let after = level[1,npt-1]
  let tafter = time[1,npt-1]
  let tbefore = time[0,npt-2]
  let fblevel = v(fb) - vdd0 / 2
  let fbbefore = fblevel[0,npt-2]
  let fbafter = fblevel[1,npt-1]

  * input frequency from the first to the last CLK edge after 2 ns
  let edges = (before lt 0) & (after ge 0) & (tbefore gt 2n)
  let count = mean(edges) * length(edges)
  if count gt 2.5
    meas tran tfirst when level=0 rise=1 td=2n
    meas tran tlast when level=0 rise=last
    let edges = (before lt 0) & (after ge 0) & (tafter ge tfirst) & (tbefore lt tlast)
    let count = mean(edges) * length(edges)
    let fin = (count - 1) / (tlast - tfirst)
  end

  * step starts, s10 then s11 to s20 and the end from the P0 levels
  let schedule = @vp0[pwl]
  let starts = vector(12)
  let starts[0] = 2n
  let j = 1
  while j lt 12
    let index = 4 * j - 2
    let starts[$&j] = schedule[$&index]
    let j = j + 1
  end
end

* The range bit reaches the divider one count after the program bits, so
* the first whole FB period after each change is skipped as well.
foreach n 10 11 12 13 14 15 16 17 18 19 20
  let clksum = 0
  let ratiook = 0
  if ftop gt 0
    let i = $n - 10
    let tfrom = starts[$&i]
    let tto = starts[$&i + 1]
    let fbedges = (fbbefore lt 0) & (fbafter ge 0) & (tbefore gt tfrom) & (tafter le tto)
    let fbcount = mean(fbedges) * length(fbedges)
    if fbcount gt 3.5
      let ratiook = 1
      let k = 2
      while k lt 4
        let kn = k + 1
        meas tran tfbk when fblevel=0 rise=$&k td=$&tfrom
        meas tran tfbn when fblevel=0 rise=$&kn td=$&tfrom
        let edges = (before lt 0) & (after ge 0) & (tafter gt tfbk) & (tafter le tfbn)
        let count = mean(edges) * length(edges)
        if abs(count - $n) gt 0.5
          let ratiook = 0
        end
        let clksum = clksum + count
        let k = k + 1
      end
    end
  end
  if ratiook lt 1
    let ratiosok = 0
  end
  let clkmean = clksum / 2
  echo "count_n$n = $&clkmean"
  echo "ratio_n{$n}_ok = $&ratiook"
end

if ftop gt 0
  let margin = (fin / ftop - 1) * 100
end
if margin lt 10
  let ratiosok = 0
end
let finmhz = fin / 1e6
echo "fin_mhz = $&finmhz"
echo "margin_pct = $&margin"
echo "ratios_ok = $&ratiosok"

.endc

.end
