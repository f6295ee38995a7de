Pitvane divider bench
* ------------------------------------------------------------------------------
* divider.sp    Divider count and restart at every ratio
* ------------------------------------------------------------------------------

.include ../circuits/vco.spice
.include ../circuits/d2s.spice
.include ../circuits/mmd.spice
.include sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Bench settings
* ------------------------------------------------------------------------------

.param ratios  = 0
.param restart = 0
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

.elseif (restart == 0)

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

* ------------------------------------------------------------------------------
* One divider restarted at every ratio and phase
* ------------------------------------------------------------------------------

* The control block writes the clock, DRST and program bits as point lists
* before the run. The clock is a trapezoid, whose corners make the time step
* follow its edges, and it rests low for most of each hold so that the hold
* costs few time points.
.else
VDIV   vddiv 0     pwl(0 0 {tramp} {vdd})
VCLK   clkin 0     pwl(0 0 1n 0)
VDRST  drsts 0     pwl(0 {vdd} 1n {vdd})
VP0    p0s   0     pwl(0 0 1n 0)
VP1    p1s   0     pwl(0 0 1n 0)
VP2    p2s   0     pwl(0 0 1n 0)
VEXT   exts  0     pwl(0 0 1n 0)

* levels through 1 kohm
RP0    p0s   p0    1k
RP1    p1s   p1    1k
RP2    p2s   p2    1k
RP3    0     p3    1k
REXT   exts  ext   1k

* DRST and the clock through kit inverters, with real edges
XDRSA  drstb drsts vdd 0 sg13g2_inv_1
XDRSB  drst  drstb vdd 0 sg13g2_inv_1
XDRVA  clkb  clkin vdd 0 sg13g2_inv_1
XDRVB  clk   clkb  vdd 0 sg13g2_inv_2
XDIV   clk   p0 p1 p2 p3 ext drst fb vddiv 0 mmd
CGATE  clk   0     8f

* PFD input and wire loads
CFB    fb    0     5f
XWCLK  clk   0     cparasitic c=6f
XWFB   fb    0     cparasitic c=4f
XWDRST drst  0     cparasitic c=4f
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
  let tstep = 0.04 / fset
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

* ------------------------------------------------------------------------------
* Restart at the clamped top and at 500 MHz
* ------------------------------------------------------------------------------

* Each restart holds DRST for 20 ns and lets it fall at a phase of CLK. The
* first FB rise after the fall, both read at half supply at the divider's
* pins, must come N CLK periods later within one period. Each clock restarts
* twice at every N, at 22 phases spread evenly over one period, two for each
* N about a third of a period apart. The clock runs from one period before
* each fall to 1.5 periods after the next rise and rests low in between.
setplot const
let nratios = 11
let clockruns = 2 * nratios
let nruns = 2 * clockruns
let hold = 20n
let tslope = 50p
let vhigh = supply
let runratio = 0 * vector(nruns)
let runclock = 0 * vector(nruns)
let runphase = 0 * vector(nruns)
let periods = 0
let r = 0
while r lt nruns
  let block = floor(r / clockruns)
  let k = r - block * clockruns
  let runratio[r] = 10 + floor(k / 2)
  let runphase[r] = (7 * k - clockruns * floor(7 * k / clockruns) + 0.5) / clockruns
  let runclock[r] = ftop
  if block gt 0.5
    let runclock[r] = 500e6
  end
  let periods = periods + runratio[r] + 6
  let r = r + 1
end

let clockpoints = 0 * vector(8 * periods + 2)
let drstpoints = 0 * vector(8 * nruns - 2)
let bitpoints = 0 * vector(4 * 2 * nratios)
let p0points = bitpoints
let p1points = bitpoints
let p2points = bitpoints
let extpoints = bitpoints
let drstpoints[1] = vhigh
let npoints = 0
let nbits = 0
let trise = 0
let r = 0
while r lt nruns
  let tp = 1 / runclock[r]
  let ratio = runratio[r]
  let phase = runphase[r]

  * park, then run one period and the phase up to the fall
  let trun = trise + hold - (1 + phase) * tp
  let tfall = trun + (1 + phase) * tp
  let m = 0
  while m lt ratio + 6
    let tm = trun + m * tp
    let clockpoints[npoints] = tm
    let clockpoints[npoints + 1] = 0
    let clockpoints[npoints + 2] = tm + tslope
    let clockpoints[npoints + 3] = vhigh
    let clockpoints[npoints + 4] = tm + tp / 2
    let clockpoints[npoints + 5] = vhigh
    let clockpoints[npoints + 6] = tm + tp / 2 + tslope
    let clockpoints[npoints + 7] = 0
    let npoints = npoints + 8
    let m = m + 1
  end

  * DRST falls, and rises again with room for FB up to 2.5 periods late
  let drstpoints[8 * r + 2] = tfall
  let drstpoints[8 * r + 3] = vhigh
  let drstpoints[8 * r + 4] = tfall + tslope
  if r lt nruns - 1
    let trise = trun + (ratio + 4.5) * tp
    let drstpoints[8 * r + 6] = trise
    let drstpoints[8 * r + 8] = trise + tslope
    let drstpoints[8 * r + 9] = vhigh
  end

  * program bits of a new ratio, 1 ns before the clock runs
  if r eq 2 * floor(r / 2)
    let code = ratio - 16
    let extlevel = 0
    if ratio lt 16
      let code = ratio - 8
      let extlevel = vhigh
    end
    let bit2 = floor(code / 4)
    let bit1 = floor((code - 4 * bit2) / 2)
    let bit0 = code - 4 * bit2 - 2 * bit1
    let tbits = trun - 1n
    if r eq 0
      let tbits = 0
    end
    let j = 4 * nbits
    let p0points[j] = tbits
    let p0points[j + 2] = tbits + tslope
    let p0points[j + 3] = bit0 * vhigh
    let p1points[j] = tbits
    let p1points[j + 2] = tbits + tslope
    let p1points[j + 3] = bit1 * vhigh
    let p2points[j] = tbits
    let p2points[j + 2] = tbits + tslope
    let p2points[j + 3] = bit2 * vhigh
    let extpoints[j] = tbits
    let extpoints[j + 2] = tbits + tslope
    let extpoints[j + 3] = extlevel
    if r gt 0
      let p0points[j + 1] = p0points[j - 1]
      let p1points[j + 1] = p1points[j - 1]
      let p2points[j + 1] = p2points[j - 1]
      let extpoints[j + 1] = extpoints[j - 1]
    end
    let nbits = nbits + 1
  end
  let r = r + 1
end
let tstop = clockpoints[npoints - 2] + 1n
let clockpoints[npoints] = tstop
let npoints = npoints + 2

let restartmax = 99
let restarttoplow = 99
let restarttophigh = 99
let restartlowlow = 99
let restartlowhigh = 99
let restartok = 0
if ftop gt 0
  alterparam restart=1
  reset
  alter @vclk[pwl] = clockpoints
  alter @vdrst[pwl] = drstpoints
  alter @vp0[pwl] = p0points
  alter @vp1[pwl] = p1points
  alter @vp2[pwl] = p2points
  alter @vext[pwl] = extpoints
  save v(drst) v(fb)
  tran 10p $&tstop 0 1n

  let level = v(drst) - vhigh / 2
  let fblevel = v(fb) - vhigh / 2
  let npt = length(level)
  let before = level[0,npt-2]
  let after = level[1,npt-1]
  let fbbefore = fblevel[0,npt-2]
  let fbafter = fblevel[1,npt-1]
  let tbefore = time[0,npt-2]
  let tafter = time[1,npt-1]
  let falls = (before gt 0) & (after le 0)
  let nfalls = mean(falls) * length(falls)

  * A restart with no FB edge before the next DRST rise counts 99 periods
  * late. Every figure stays at 99 if DRST did not fall as often as planned.
  if abs(nfalls - nruns) lt 0.5
    let restartok = 1
    let restartmax = 0
    let restarttoplow = 99
    let restarttophigh = -99
    let restartlowlow = 99
    let restartlowhigh = -99
    let r = 0
    while r lt nruns
      let edge = r + 1
      meas tran tdrst when level=0 fall=$&edge
      let tnext = tstop
      if r lt nruns - 1
        meas tran tnext when level=0 rise=$&edge
      end
      let fbedges = (fbbefore lt 0) & (fbafter ge 0) & (tbefore gt tdrst) & (tafter lt tnext)
      let deviation = 99
      if mean(fbedges) gt 0
        meas tran tfb when fblevel=0 rise=1 td=$&tdrst
        let deviation = (tfb - tdrst) * runclock[r] - runratio[r]
      end
      if abs(deviation) gt restartmax
        let restartmax = abs(deviation)
      end
      if abs(deviation) gt 1
        let restartok = 0
      end
      if r lt nruns / 2
        if deviation lt restarttoplow
          let restarttoplow = deviation
        end
        if deviation gt restarttophigh
          let restarttophigh = deviation
        end
      else
        if deviation lt restartlowlow
          let restartlowlow = deviation
        end
        if deviation gt restartlowhigh
          let restartlowhigh = deviation
        end
      end
      let r = r + 1
    end
  end
end
echo "restart_top_min = $&restarttoplow"
echo "restart_top_max = $&restarttophigh"
echo "restart_500_min = $&restartlowlow"
echo "restart_500_max = $&restartlowhigh"
echo "restart_error_max = $&restartmax"
echo "restart_ok = $&restartok"
.endc

.end
