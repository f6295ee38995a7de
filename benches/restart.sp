Pitvane divider restart bench
* ------------------------------------------------------------------------------
* restart.sp    Divider restart from the REF edge, counts and release
* ------------------------------------------------------------------------------

.include ../circuits/vco.spice
.include ../circuits/d2s.spice
.include ../circuits/mmd.spice
.include sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Bench settings
* ------------------------------------------------------------------------------

.param ring  = 1
.csparam supply = {vdd}

VSUP  vdd   0   {vdd}

* ------------------------------------------------------------------------------
* Clamped top of the ring
* ------------------------------------------------------------------------------

* Band 3 with VCTRL at 0 V, where the clamp holds the ring, as in the divider
* bench. Cp and the pumps' gate load stand for the filter and pumps.
.if (ring == 1)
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
* Divider restarted from REF as the top level drives it
* ------------------------------------------------------------------------------

* The control block writes every source as a point list before each run.
.else
VCLK   clkin 0     pwl(0 {vdd} 1n {vdd})
VREF   refin 0     pwl(0 {vdd} 1n {vdd})
VDRST  drsts 0     pwl(0 {vdd} 1n {vdd})
VP0    p0s   0     pwl(0 0 1n 0)
VP1    p1s   0     pwl(0 0 1n 0)
VP2    p2s   0     pwl(0 0 1n 0)
VEXT   exts  0     pwl(0 0 1n 0)

* levels through 1 kohm, about a kit inverter's output resistance
RP0    p0s   p0    1k
RP1    p1s   p1    1k
RP2    p2s   p2    1k
RP3    0     p3    1k
REXT   exts  ext   1k

* The sources are written inverted, and one kit inverter drives each pin.
XREF   ref   refin  vdd 0 sg13g2_inv_2
XDRST  drst  drsts  vdd 0 sg13g2_inv_1
XCLK   clk   clkin  vdd 0 sg13g2_inv_2

* the retiming gate of the top level, then the divider
XRETIME restart ref drst vdd 0 sg13g2_nor2b_2
XDIV   clk   p0 p1 p2 p3 ext restart fb vdd 0 mmd

* PFD inputs, comparator clock gate, clock gate inputs and wire loads
CREF   ref   0     5f
CCKAND ref   0     2f
CFB    fb    0     5f
CGATE  clk   0     8f
XWREF  ref   0     cparasitic c=4f
XWCLK  clk   0     cparasitic c=6f
XWFB   fb    0     cparasitic c=4f
XWDRST drst  0     cparasitic c=4f
XWRST  restart 0   cparasitic c=4f
XWP0   p0    0     cparasitic c=2f
XWP1   p1    0     cparasitic c=2f
XWP2   p2    0     cparasitic c=2f
XWP3   p3    0     cparasitic c=2f
XWEXT  ext   0     cparasitic c=2f

* Both runs start from the state that a DC solution with DRST low once
* found, the release latches holding every cell set, with CLK stopped low.
.ic v(xdiv.xs1)=0 v(xdiv.xs2)={vdd} v(xdiv.rst2)={vdd} v(xdiv.rst1)={vdd} v(xdiv.xl0)={vdd}
.endif

.control
set num_threads=1
option method=trap
option klu

setplot const
let ftop = 0
let vhigh = supply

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
* Restart chain
* ------------------------------------------------------------------------------

* One run holds every restart: eleven at each of 500, 750, 1000 and 1050 MHz,
* then eleven at the clamped top. Each clock restarts the divider once at
* every N from 10 to 20, with REF's edge at eleven phases spread evenly over
* one CLK period, and steps the logic's clock-to-output delay through 0.5, 1
* and 1.5 ns. DRST and its bits rise one delay after a REF rise, and REF's
* next rise ends the restart. CLK runs from its phase before that edge until
* a period after the first FB rise is due (at the top, after one more
* count) and rests low in between, which costs few time points. The next
* restart waits for a REF edge after that. The first restart is a single
* DRST pulse that must release the divider from its held state.
if ftop le 0
  echo "restart: the ring gave no clamped top"
  quit
end
alterparam ring=0
reset
option klu
setplot const
let nruns = 11
let tref = 20n
let tedge = 50p
let clocks = 0 * vector(5)
let clocks[0] = 500e6
let clocks[1] = 750e6
let clocks[2] = 1000e6
let clocks[3] = 1050e6
let clocks[4] = ftop
let counts = 1 + 0 * vector(5)
let counts[4] = 2

let nall = 5 * nruns
let clockpoints = 0 * vector(8 * 50 * nall + 4)
let refpoints = 0 * vector(8 * 5 * nall + 8)
let drstpoints = 0 * vector(8 * nall + 4)
let bitpoints = 0 * vector(4 * nall + 4)
let p0points = bitpoints
let p1points = bitpoints
let p2points = bitpoints
let extpoints = bitpoints
let nclock = 2
let ndrst = 2
let nbits = 0
let trel = tref

let run = 0
while run lt 5
  let tp = 1 / clocks[run]
  let ncounts = counts[run]
  let r = 0
  while r lt nruns
    let ratio = 10 + r
    let step = 4 * r - nruns * floor(4 * r / nruns)
    let phase = (step + 0.5) / nruns
    let delay = 0.5n + 0.5n * (r - 3 * floor(r / 3))

    * program bits, EXT high below N = 16
    let code = ratio - 16
    let extlevel = 0
    if ratio lt 16
      let code = ratio - 8
      let extlevel = vhigh
    end
    let bit2 = floor(code / 4)
    let bit1 = floor((code - 4 * bit2) / 2)
    let bit0 = code - 4 * bit2 - 2 * bit1
    let tbits = trel - tref + delay
    let p0points[nbits] = tbits
    let p0points[nbits + 2] = tbits + tedge
    let p0points[nbits + 3] = bit0 * vhigh
    let p1points[nbits] = tbits
    let p1points[nbits + 2] = tbits + tedge
    let p1points[nbits + 3] = bit1 * vhigh
    let p2points[nbits] = tbits
    let p2points[nbits + 2] = tbits + tedge
    let p2points[nbits + 3] = bit2 * vhigh
    let extpoints[nbits] = tbits
    let extpoints[nbits + 2] = tbits + tedge
    let extpoints[nbits + 3] = extlevel
    if nbits gt 0
      let p0points[nbits + 1] = p0points[nbits - 1]
      let p1points[nbits + 1] = p1points[nbits - 1]
      let p2points[nbits + 1] = p2points[nbits - 1]
      let extpoints[nbits + 1] = extpoints[nbits - 1]
    end
    let nbits = nbits + 4

    * DRST high for one reference cycle and a delay
    let drstpoints[ndrst] = tbits
    let drstpoints[ndrst + 2] = tbits + tedge
    let drstpoints[ndrst + 3] = vhigh
    let drstpoints[ndrst + 4] = trel + delay
    let drstpoints[ndrst + 5] = vhigh
    let drstpoints[ndrst + 6] = trel + delay + tedge
    let ndrst = ndrst + 8

    * CLK, whose rises cross half supply at the source before the inversion.
    * Edges of 250 ps, or a quarter period above 1 GHz, take the fewest time
    * points.
    let cedge = 250p
    if cedge gt tp / 4
      let cedge = tp / 4
    end
    let tm = trel - phase * tp
    let tclose = trel + (ncounts * ratio + 1) * tp
    while tm lt tclose
      let clockpoints[nclock] = tm - cedge / 2
      let clockpoints[nclock + 2] = tm + cedge / 2
      let clockpoints[nclock + 3] = vhigh
      let clockpoints[nclock + 4] = tm + tp / 2 - cedge / 2
      let clockpoints[nclock + 5] = vhigh
      let clockpoints[nclock + 6] = tm + tp / 2 + cedge / 2
      let nclock = nclock + 8
      let tm = tm + tp
    end

    * next release once the clock has stopped, so that its bits and DRST
    * change with the divider at rest
    let trel = trel + tref * ceil((tm + 2n - trel) / tref + 1)
    let r = r + 1
  end
  let run = run + 1
end
let tstop = trel - tref + 2n

* REF as a square wave, rising at 0 and at every release
let nref = 0
let tk = 0
while tk lt tstop
  let refpoints[nref] = tk
  let refpoints[nref + 2] = tk + tedge
  let refpoints[nref + 3] = vhigh
  let refpoints[nref + 4] = tk + tref / 2
  let refpoints[nref + 5] = vhigh
  let refpoints[nref + 6] = tk + tref / 2 + tedge
  let nref = nref + 8
  let tk = tk + tref
end

* sources inverted for their kit inverters
let clockpoints = clockpoints[0,nclock-1]
let odd = vector(nclock) - 2 * floor(vector(nclock) / 2)
let clockpoints = clockpoints + odd * (vhigh - 2 * clockpoints)
let refpoints = refpoints[0,nref-1]
let odd = vector(nref) - 2 * floor(vector(nref) / 2)
let refpoints = refpoints + odd * (vhigh - 2 * refpoints)
let drstpoints = drstpoints[0,ndrst-1]
let odd = vector(ndrst) - 2 * floor(vector(ndrst) / 2)
let drstpoints = drstpoints + odd * (vhigh - 2 * drstpoints)
alter @vclk[pwl] = clockpoints
alter @vref[pwl] = refpoints
alter @vdrst[pwl] = drstpoints
alter @vp0[pwl] = p0points[0,nbits-1]
alter @vp1[pwl] = p1points[0,nbits-1]
alter @vp2[pwl] = p2points[0,nbits-1]
alter @vext[pwl] = extpoints[0,nbits-1]
save v(ref) v(drst) v(clk) v(fb) v(p0) v(p1) v(p2) v(ext)
tran 10p $&tstop 0 1n
wrdata restart v(ref) v(drst) v(clk) v(fb) v(p0) v(p1) v(p2) v(ext)

* ------------------------------------------------------------------------------
* Bounded restart
* ------------------------------------------------------------------------------

* From the held state again, at N = 10 with CLK at 1.12 times the clamped
* top, DRST rises at 1 ns and stays high with REF stopped low, so only the
* bounded count can end the restart, and it must count at that clock.
setplot const
let tp = 1 / (1.12 * ftop)
let tstop = 1n + 60 * tp
let clockpoints = 0 * vector(8 * floor(tstop / tp + 2) + 4)
let nclock = 2
let cedge = tp / 4
let tm = 0.5 * tp
while tm lt tstop
  let clockpoints[nclock] = tm - cedge / 2
  let clockpoints[nclock + 2] = tm + cedge / 2
  let clockpoints[nclock + 3] = vhigh
  let clockpoints[nclock + 4] = tm + tp / 2 - cedge / 2
  let clockpoints[nclock + 5] = vhigh
  let clockpoints[nclock + 6] = tm + tp / 2 + cedge / 2
  let nclock = nclock + 8
  let tm = tm + tp
end
let levels = 0 * vector(4)
let levels[2] = 1n
let highs = levels
let highs[1] = vhigh
let highs[3] = vhigh
let drstpoints = 0 * vector(6)
let drstpoints[2] = 1n
let drstpoints[4] = 1n + tedge
let drstpoints[5] = vhigh
let clockpoints = clockpoints[0,nclock-1]
let odd = vector(nclock) - 2 * floor(vector(nclock) / 2)
let clockpoints = clockpoints + odd * (vhigh - 2 * clockpoints)
let odd = vector(6) - 2 * floor(vector(6) / 2)
let drstpoints = drstpoints + odd * (vhigh - 2 * drstpoints)
alter @vclk[pwl] = clockpoints
alter @vref[pwl] = highs
alter @vdrst[pwl] = drstpoints
alter @vp0[pwl] = levels
alter @vp1[pwl] = highs
alter @vp2[pwl] = levels
alter @vext[pwl] = highs
tran 10p $&tstop 0 1n
wrdata bounded v(ref) v(drst) v(clk) v(fb) v(p0) v(p1) v(p2) v(ext)
.endc

.end
