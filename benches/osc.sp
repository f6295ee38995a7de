Pitvane oscillator bench
* ------------------------------------------------------------------------------
* osc.sp    Oscillator range, supply sensitivity, start and divider
* ------------------------------------------------------------------------------

.include ../circuits/vco.spice
.include ../circuits/d2s.spice
.include ../circuits/mmd.spice
.include ../circuits/filter.spice
.include ../circuits/preset.spice
.include ../circuits/chargepump.spice

* ------------------------------------------------------------------------------
* Bench settings
* ------------------------------------------------------------------------------

.param vdrop   = 0.6
.param ksup    = 1
.param vinit   = 1
.param tramp   = 1n
.param asine   = 0
.param fctrl   = 1
.param fpreset = 0
.param fforce  = 0
.param tforce  = 20n
.param lvb0    = 0
.param lvb1    = 0
.param lvp0    = 0
.param lvp1    = 1
.param lvp2    = 0
.param lvp3    = 0
.param lvext   = 1
.param withdiv = 0
.param ikick   = 100u

.model benchswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The start case ramps from 0 V (vinit = 0). The sine starts at 10 ns and
* rides on the held supply.
VSUP  supply 0   pwl(0 {vinit*vdd*ksup} {tramp} {vdd*ksup})
VSINE vdd supply sin(0 {asine} 10meg 10n 0 0)

* The divider has its own supply, which always ramps from 0 V. ngspice finds
* no operating point for its TSPC cells at full supply, and this leaves the
* rest of the bench its settled operating point.
VDIV  vddiv 0    pwl(0 0 {tramp} {vdd*ksup})

* ------------------------------------------------------------------------------
* Control voltage and bias forcing
* ------------------------------------------------------------------------------

* VDD - VCTRL is held, as C1 holds it. The switch opens for the ramp start.
VCTRLS vdd vctrlsrc {vdrop}
VCTRLC ctrlon 0 {fctrl}
SCTRL  vctrlsrc vctrl ctrlon 0 benchswitch

* VBN at VSS and VBP at VDD until tforce, then released.
VFORCE forceon 0 pwl(0 {fforce} {tforce} {fforce} {tforce+0.1n} 0)
SVBN   vbn 0   forceon 0 benchswitch
SVBP   vbp vdd forceon 0 benchswitch

* The ring rests at its balanced operating point and would take tens of ns
* to start from numerical noise. A 20 fC differential kick at 1 ns starts it
* at once. The start cases run without it.
IKICK  outp outn pulse(0 {ikick} 1n 50p 50p 200p)

* ------------------------------------------------------------------------------
* Digital inputs
* ------------------------------------------------------------------------------

* Levels follow VDD, as the logic supply would, through 1 kohm.
EB0   b0s   0 vdd 0 {lvb0}
EB1   b1s   0 vdd 0 {lvb1}
EP0   p0s   0 vddiv 0 {lvp0}
EP1   p1s   0 vddiv 0 {lvp1}
EP2   p2s   0 vddiv 0 {lvp2}
EP3   p3s   0 vddiv 0 {lvp3}
EEXT  exts  0 vddiv 0 {lvext}
EPRE  pres  0 vdd 0 {fpreset}
EUPB  upbs  0 vdd 0 1
EDNB  dnbs  0 vdd 0 1
RB0   b0s   b0     1k
RB1   b1s   b1     1k
RP0   p0s   p0     1k
RP1   p1s   p1     1k
RP2   p2s   p2     1k
RP3   p3s   p3     1k
REXT  exts  ext    1k
RPRE  pres  preset 1k
RUP   0     up     1k
RUPB  upbs  upb    1k
RDN   0     dn     1k
RDNB  dnbs  dnb    1k

* ------------------------------------------------------------------------------
* Loop blocks around the oscillator
* ------------------------------------------------------------------------------

XVCO    vctrl vbp vbn b0 b1 outp outn vdd 0 vco
XBUF    outp outn clk vdd 0 d2s
XFILTER vctrl vbp vdd filter
XPRESET preset vctrl vbp vdd 0 preset
XPUMPI  dn dnb up upb vctrl vbn vdd 0 chargepump
XPUMPP  dn dnb up upb vbp   vbn vdd 0 chargepump

* The divider triples the run time, so it is placed only for the divider
* case. Every other run loads CLK with the input of its first cell instead.
.if (withdiv == 1)
XDIV    clk p0 p1 p2 p3 ext fb vddiv 0 mmd
.else
CDIVIN  clk 0 15f
RFBIDLE fb  0 1meg
.endif

* buffer load and PFD input
CCLK  clk 0 50f
CFB   fb  0 5f

* wire loads between blocks
XWCTRL vctrl 0 cparasitic c=15f
XWVBP  vbp   0 cparasitic c=15f
XWVBN  vbn   0 cparasitic c=15f
XWOUTP outp  0 cparasitic c=4f
XWOUTN outn  0 cparasitic c=4f
XWCLK  clk   0 cparasitic c=6f
XWFB   fb    0 cparasitic c=4f

.control
set num_threads=1
option method=trap

* Results that outlive one run are kept in the constants plot.
setplot const
let supplypwl = @vsup[pwl]
let vdd0 = supplypwl[3]
let vtop = vdd0 - 0.40
let vbot = 0.35
let pi4 = 3.14159265 / 4
let ftop = vector(4)
let fbot = vector(4)
let overlap = 1e6
let worst = 0
let target = 0
let fprobe = vector(2)
let vprobe = vector(2)
let vpick = 0
let fnom = 0
let sup = 0
let sdown = 0
let ssine = 0
let fwin = vector(4)
let startone = 0
let starttwo = 0
let tfrom = 0
let tto = 0
let freq = 0
let ftopband = 0

* ------------------------------------------------------------------------------
* Band edges
* ------------------------------------------------------------------------------

* Each band at VCTRL = 0.35 V (top) and at VDD - 0.40 V (bottom). The bottom
* runs at a few tens of MHz, so its transient is long with a coarse step.
foreach band 0 1 2 3
  if $band = 0
    alterparam lvb0=0
    alterparam lvb1=0
  end
  if $band = 1
    alterparam lvb0=1
    alterparam lvb1=0
  end
  if $band = 2
    alterparam lvb0=0
    alterparam lvb1=1
  end
  if $band = 3
    alterparam lvb0=1
    alterparam lvb1=1
  end
  foreach side 0 1
    if $side = 0
      let vd = vdd0 - vbot
      alterparam vdrop=$&vd
      reset
      tran 10p 25n
      let tfrom = 10n
    else
      alterparam vdrop=0.40
      reset
      tran 100p 300n
      let tfrom = 100n
    end
    let diff = v(outp) - v(outn)
    let npt = length(diff)
    let before = diff[0,npt-2]
    let after = diff[1,npt-1]
    let tafter = time[1,npt-1]
    let tbefore = time[0,npt-2]
    let edges = (before lt 0) & (after ge 0) & (tafter gt tfrom)
    let count = mean(edges) * length(edges)
    let freq = 0
    if count gt 2.5
      meas tran tfirst when diff=0 rise=1 td=$&tfrom
      meas tran tlast when diff=0 rise=last
      let edges = (before lt 0) & (after ge 0) & (tafter ge tfirst) & (tbefore lt tlast)
      let count = mean(edges) * length(edges)
      let freq = (count - 1) / (tlast - tfirst) / 1e6
    end
    set f_{$band}_{$side} = "$&freq"
  end
end

* ------------------------------------------------------------------------------
* Range and overlap
* ------------------------------------------------------------------------------

let ftop[0] = $f_0_0
let ftop[1] = $f_1_0
let ftop[2] = $f_2_0
let ftop[3] = $f_3_0
let fbot[0] = $f_0_1
let fbot[1] = $f_1_1
let fbot[2] = $f_2_1
let fbot[3] = $f_3_1

* A band whose bottom does not oscillate leaves no finite overlap, so its
* pair is skipped and the bottom prints as 0.
foreach k 0 1 2
  let up = $k + 1
  if fbot[up] gt 0
    let share = (ftop[$k] - fbot[up]) / fbot[up] * 100
    if share lt overlap
      let overlap = share
    end
  end
end

echo "band0_top_mhz = $f_0_0"
echo "band1_top_mhz = $f_1_0"
echo "band2_top_mhz = $f_2_0"
echo "band3_top_mhz = $f_3_0"
echo "band0_bottom_mhz = $f_0_1"
echo "band1_bottom_mhz = $f_1_1"
echo "band2_bottom_mhz = $f_2_1"
echo "band3_bottom_mhz = $f_3_1"
echo "fmin_mhz = $f_0_1"
echo "fmax_mhz = $f_3_0"
echo "overlap_pct = $&overlap"

* ------------------------------------------------------------------------------
* Supply sensitivity
* ------------------------------------------------------------------------------

* 1.0 GHz is taken in band 3 and 500 MHz in band 0. A probe at 0.55 V and
* the band top give a first control voltage by interpolation of log f, and a
* second probe there refines it by the secant through both probes. The supply
* is then held at nominal, stepped by +5 % and -5 %, and modulated by a 5 %
* sine at 10 MHz, read from four half-period windows in quadrature.
foreach point 1000 500
  if $point = 1000
    alterparam lvb0=1
    alterparam lvb1=1
    let ftopband = ftop[3]
  else
    alterparam lvb0=0
    alterparam lvb1=0
    let ftopband = ftop[0]
  end
  let target = $point

  alterparam ksup=1
  alterparam asine=0
  let vprobe = vector(2)
  let fprobe = vector(2)
  let vprobe[0] = 0.55
  let vpick = 0.55
  foreach j 0 1
    let vd = vdd0 - vprobe[$j]
    alterparam vdrop=$&vd
    reset
    tran 20p 25n
    let diff = v(outp) - v(outn)
    let npt = length(diff)
    let before = diff[0,npt-2]
    let after = diff[1,npt-1]
    let tafter = time[1,npt-1]
    let tbefore = time[0,npt-2]
    let edges = (before lt 0) & (after ge 0) & (tafter gt 10n)
    let count = mean(edges) * length(edges)
    let fprobe[$j] = 0
    if count gt 2.5
      meas tran tfirst when diff=0 rise=1 td=10n
      meas tran tlast when diff=0 rise=last
      let edges = (before lt 0) & (after ge 0) & (tafter ge tfirst) & (tbefore lt tlast)
      let count = mean(edges) * length(edges)
      let fprobe[$j] = (count - 1) / (tlast - tfirst) / 1e6
    end
    if $j = 0
      if fprobe[0] gt 0
        if ftopband gt fprobe[0]
          let vpick = vbot + (ln(ftopband) - ln(target)) * (0.55 - vbot) / (ln(ftopband) - ln(fprobe[0]))
        end
      end
      if vpick lt vbot
        let vpick = vbot
      end
      if vpick gt vtop
        let vpick = vtop
      end
      let vprobe[1] = vpick
    else
      if fprobe[1] gt 0
        if abs(vprobe[1] - vprobe[0]) gt 0.005
          let vpick = vprobe[1] + (ln(fprobe[1]) - ln(target)) * (vprobe[0] - vprobe[1]) / (ln(fprobe[1]) - ln(fprobe[0]))
        end
      end
      if vpick lt vbot
        let vpick = vbot
      end
      if vpick gt vtop
        let vpick = vtop
      end
    end
  end
  let vd = vdd0 - vpick
  alterparam vdrop=$&vd

  foreach step 0 1 2
    if $step = 0
      alterparam ksup=1
    end
    if $step = 1
      alterparam ksup=1.05
    end
    if $step = 2
      alterparam ksup=0.95
    end
    reset
    tran 20p 30n
    let diff = v(outp) - v(outn)
    let npt = length(diff)
    let before = diff[0,npt-2]
    let after = diff[1,npt-1]
    let tafter = time[1,npt-1]
    let tbefore = time[0,npt-2]
    let edges = (before lt 0) & (after ge 0) & (tafter gt 10n)
    let count = mean(edges) * length(edges)
    let freq = 0
    if count gt 2.5
      meas tran tfirst when diff=0 rise=1 td=10n
      meas tran tlast when diff=0 rise=last
      let edges = (before lt 0) & (after ge 0) & (tafter ge tfirst) & (tbefore lt tlast)
      let count = mean(edges) * length(edges)
      let freq = (count - 1) / (tlast - tfirst) / 1e6
    end
    set fstep_$step = "$&freq"
  end
  let fnom = $fstep_0
  let sup = 1e3
  let sdown = 1e3
  if fnom gt 0
    let sup = abs(($fstep_1 / fnom - 1) / 0.05)
    let sdown = abs(($fstep_2 / fnom - 1) / 0.05)
  end

  alterparam ksup=1
  let amp = 0.05 * vdd0
  alterparam asine=$&amp
  reset
  tran 20p 135n
  let diff = v(outp) - v(outn)
  let npt = length(diff)
  let before = diff[0,npt-2]
  let after = diff[1,npt-1]
  let tafter = time[1,npt-1]
  let tbefore = time[0,npt-2]
  foreach q 0 1 2 3
    let tfrom = 10n + $q * 25n
    let tto = tfrom + 50n
    let edges = (before lt 0) & (after ge 0) & (tafter gt tfrom) & (tafter lt tto)
    let count = mean(edges) * length(edges)
    let fwin[$q] = 0
    if count gt 2.5
      meas tran tfirst when diff=0 rise=1 td=$&tfrom
      meas tran tlast when diff=0 rise=last from=$&tfrom to=$&tto
      let edges = (before lt 0) & (after ge 0) & (tafter ge tfirst) & (tbefore lt tlast)
      let count = mean(edges) * length(edges)
      let fwin[$q] = (count - 1) / (tlast - tfirst) / 1e6
    end
  end
  let ssine = 1e3
  if fnom gt 0
    let inphase = fwin[0] - fwin[2]
    let quadrature = fwin[1] - fwin[3]
    let ssine = pi4 * sqrt(inphase * inphase + quadrature * quadrature) / fnom / 0.05
  end

  if sup gt worst
    let worst = sup
  end
  if sdown gt worst
    let worst = sdown
  end
  if ssine gt worst
    let worst = ssine
  end
  echo "sens_vctrl_$point = $&vpick"
  echo "sens_mhz_$point = $&fnom"
  echo "sens_up_$point = $&sup"
  echo "sens_down_$point = $&sdown"
  echo "sens_sine_$point = $&ssine"
end
alterparam asine=0
alterparam ksup=1
echo "supply_sens = $&worst"

* ------------------------------------------------------------------------------
* Start after a supply ramp
* ------------------------------------------------------------------------------

* VDD ramps in 1 us with VCTRL left to the filter, the idle pumps and the
* preset, whose input follows VDD. The slowest band is the last to start.
alterparam lvb0=0
alterparam lvb1=0
alterparam fctrl=0
alterparam fpreset=1
alterparam fforce=0
alterparam ikick=0
alterparam vinit=0
alterparam tramp=1u
reset
tran 50p 1.3u

* Settled frequency from the last 100 ns, then 20 ns windows from the end of
* the ramp. Start is the end of the last window outside 10 %.
let level = v(clk) - vdd0 / 2
let npt = length(level)
let before = level[0,npt-2]
let after = level[1,npt-1]
let tafter = time[1,npt-1]
let tbefore = time[0,npt-2]
let edges = (before lt 0) & (after ge 0) & (tafter gt 1.2u)
let count = mean(edges) * length(edges)
let fsettled = 0
if count gt 2.5
  meas tran tfirst when level=0 rise=1 td=1.2u
  meas tran tlast when level=0 rise=last
  let edges = (before lt 0) & (after ge 0) & (tafter ge tfirst) & (tbefore lt tlast)
  let count = mean(edges) * length(edges)
  let fsettled = (count - 1) / (tlast - tfirst)
end
let startone = 500
if fsettled gt 0
  let startone = 0
  let tfrom = 1u
  while tfrom lt 1.2u
    let tto = tfrom + 20n
    let edges = (before lt 0) & (after ge 0) & (tafter gt tfrom) & (tafter lt tto)
    let count = mean(edges) * length(edges)
    let fw = 0
    if count gt 2.5
      meas tran tfirst when level=0 rise=1 td=$&tfrom
      meas tran tlast when level=0 rise=last from=$&tfrom to=$&tto
      let edges = (before lt 0) & (after ge 0) & (tafter ge tfirst) & (tbefore lt tlast)
      let count = mean(edges) * length(edges)
      let fw = (count - 1) / (tlast - tfirst)
    end
    if abs(fw / fsettled - 1) gt 0.1
      let startone = (tto - 1u) / 1n
    end
    let tfrom = tfrom + 10n
  end
end
echo "start_ramp_ns = $&startone"
let fsettled = fsettled / 1e6
echo "start_ramp_mhz = $&fsettled"

* Full supply with VBN held at VSS and VBP at VDD until 20 ns, VCTRL at the
* middle of the window. The replica then slews Cp down from VDD, so the
* settled frequency is read from 200 ns on.
alterparam vinit=1
alterparam tramp=1n
alterparam fpreset=0
alterparam fctrl=1
alterparam fforce=1
let vd = vdd0 - (vbot + vtop) / 2
alterparam vdrop=$&vd
reset
tran 20p 250n
let level = v(clk) - vdd0 / 2
let npt = length(level)
let before = level[0,npt-2]
let after = level[1,npt-1]
let tafter = time[1,npt-1]
let tbefore = time[0,npt-2]
let edges = (before lt 0) & (after ge 0) & (tafter gt 200n)
let count = mean(edges) * length(edges)
let fsettled = 0
if count gt 2.5
  meas tran tfirst when level=0 rise=1 td=200n
  meas tran tlast when level=0 rise=last
  let edges = (before lt 0) & (after ge 0) & (tafter ge tfirst) & (tbefore lt tlast)
  let count = mean(edges) * length(edges)
  let fsettled = (count - 1) / (tlast - tfirst)
end
let starttwo = 230
if fsettled gt 0
  let starttwo = 0
  let tfrom = 20n
  while tfrom lt 200n
    let tto = tfrom + 20n
    let edges = (before lt 0) & (after ge 0) & (tafter gt tfrom) & (tafter lt tto)
    let count = mean(edges) * length(edges)
    let fw = 0
    if count gt 2.5
      meas tran tfirst when level=0 rise=1 td=$&tfrom
      meas tran tlast when level=0 rise=last from=$&tfrom to=$&tto
      let edges = (before lt 0) & (after ge 0) & (tafter ge tfirst) & (tbefore lt tlast)
      let count = mean(edges) * length(edges)
      let fw = (count - 1) / (tlast - tfirst)
    end
    if abs(fw / fsettled - 1) gt 0.1
      let starttwo = (tto - 20n) / 1n
    end
    let tfrom = tfrom + 5n
  end
end
echo "start_release_ns = $&starttwo"
let startworst = startone
if starttwo gt startworst
  let startworst = starttwo
end
echo "start_ns = $&startworst"

* ------------------------------------------------------------------------------
* Divider at the fastest ring
* ------------------------------------------------------------------------------

* Band 3 with VCTRL at 0 V and N = 10 (EXT high, P1 high). Every whole FB period
* after 10 ns must hold exactly ten CLK periods.
alterparam fforce=0
alterparam ikick=100u
alterparam withdiv=1
alterparam lvb0=1
alterparam lvb1=1
alterparam vdrop=$&vdd0
reset
tran 5p 40n
let level = v(clk) - vdd0 / 2
let npt = length(level)
let before = level[0,npt-2]
let after = level[1,npt-1]
let tafter = time[1,npt-1]
let tbefore = time[0,npt-2]
let fblevel = v(fb) - vdd0 / 2
let fbbefore = fblevel[0,npt-2]
let fbafter = fblevel[1,npt-1]
let fbedges = (fbbefore lt 0) & (fbafter ge 0) & (tafter gt 10n)
let fbcount = mean(fbedges) * length(fbedges)
let dividerok = 0
let periods = 0
let fclk = 0
let edges = (before lt 0) & (after ge 0) & (tafter gt 10n)
let count = mean(edges) * length(edges)
if count gt 2.5
  meas tran tfirst when level=0 rise=1 td=10n
  meas tran tlast when level=0 rise=last
  let edges = (before lt 0) & (after ge 0) & (tafter ge tfirst) & (tbefore lt tlast)
  let count = mean(edges) * length(edges)
  let fclk = (count - 1) / (tlast - tfirst) / 1e6
end
if fbcount gt 2.5
  let dividerok = 1
  let k = 1
  while k lt fbcount - 1.5
    let kn = k + 1
    meas tran tfbk when fblevel=0 rise=$&k td=10n
    meas tran tfbn when fblevel=0 rise=$&kn td=10n
    let edges = (before lt 0) & (after ge 0) & (tafter gt tfbk) & (tafter le tfbn)
    let count = mean(edges) * length(edges)
    if abs(count - 10) gt 0.5
      let dividerok = 0
    end
    let periods = periods + 1
    let k = k + 1
  end
end
if periods lt 2
  let dividerok = 0
end
echo "divider_clk_mhz = $&fclk"
echo "divider_periods = $&periods"
echo "divider_ok = $&dividerok"
.endc

.end
