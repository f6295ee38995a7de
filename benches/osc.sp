Pitvane oscillator bench
* ------------------------------------------------------------------------------
* osc.sp    Oscillator range, lock points, supply, start and divider
* ------------------------------------------------------------------------------

.include ../circuits/vco.spice
.include ../circuits/d2s.spice
.include ../circuits/mmd.spice
.include ../circuits/filter.spice
.include ../circuits/preset.spice
.include ../circuits/pumps.spice
.include ../circuits/clkgate.spice
.include sg13g2_stdcell.spice

* Sparse 1.3, not the KLU of the other benches: with KLU the 1 ms ramp of the
* bias generator took over 3.5 minutes at tt instead of 16 s
.options sparse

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
.param full    = 0
.param ikick   = 100u
.param fboost  = 0
.param vboost  = 0.5
.param slow    = 0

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

* circuit temperature, for the tuning runs
BTEMP tcircuit 0 v=temper

* ------------------------------------------------------------------------------
* Control voltage and bias forcing
* ------------------------------------------------------------------------------

* VDD - VCTRL is held, as C1 holds it. The switch opens for the ramp start.
VCTRLS vdd vctrlsrc {vdrop}
VCTRLC ctrlon 0 {fctrl}
SCTRL  vctrlsrc vctrl ctrlon 0 benchswitch

* VBN at VSS and VBP at VDD until tforce, then released. The divider's
* margin case instead holds VBN above its clamped value, so the ring runs
* faster than the clamp allows.
VFORCE forceon 0 pwl(0 {fforce} {tforce} {fforce} {tforce+0.1n} 0)
SVBN   vbn 0   forceon 0 benchswitch
SVBP   vbp vdd forceon 0 benchswitch
VBOOST vbnhigh 0 {vboost}
VBOOSTC boston 0 {fboost}
SBOOST vbn vbnhigh boston 0 benchswitch

* The ring rests at its balanced operating point and would take tens of ns
* to start from numerical noise. A 20 fC differential kick at 0.3 ns starts it
* at once. The start cases run without it.
IKICK  outp outn pulse(0 {ikick} 0.3n 50p 50p 200p)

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
RDRST 0     drst   1k
RPRE  pres  preset 1k
RUP   0     up     1k
RUPB  upbs  upb    1k
RDN   0     dn     1k
RDNB  dnbs  dnb    1k

* ------------------------------------------------------------------------------
* Loop blocks around the oscillator
* ------------------------------------------------------------------------------

* The slow ramp holds the bias generator alone with its loads, three stages
* whose inputs are tied so that they draw current without oscillating. The
* ring would take hours to simulate over 1 ms.
.if (slow == 1)
XBIAS   vctrl vbp vbn vdd 0 biasgen
XLOAD1  vdd vdd s1p s1n vbp vbn b0 b1 vdd 0 vco_stage
XLOAD2  vdd vdd s2p s2n vbp vbn b0 b1 vdd 0 vco_stage
XLOAD3  vdd vdd s3p s3n vbp vbn b0 b1 vdd 0 vco_stage
RRING1  outp vdd 1k
RRING2  outn vdd 1k
.else
XVCO    vctrl vbp vbn b0 b1 outp outn vdd 0 vco
.endif
XBUF    outp outn clk vdd 0 d2s

* The filter, preset and pumps make each step three times as long, so only
* the start cases, which leave VCTRL to the filter, carry them. Every other
* run holds VCTRL and carries Cp and the pumps' gate load on VBN instead.
.if (full == 1)
XFILTER vctrl vbp vdd filter
XPRESET preset 0 0 0 0 0 0 vdd vctrl vbp tap vdd 0 preset
XPUMPS  up upb dn dnb vctrl vbp vbn b0 b1 vdd 0 pumps
.else
XCPONLY vbp vdd cap_cmim w=32.6u l=32.6u
CPUMPS  vbn 0 25f
.endif

* The divider and the tile clock gate triple the run time, so they are
* placed only for the divider case. Every other run loads CLK with their
* inputs and TCLK with the tile.
EEN   ens   0 vddiv 0 1
REN   ens   en     1k
.if (withdiv == 1)
XDIV    clk p0 p1 p2 p3 ext drst fb vddiv 0 mmd
XGATE   clk en tclk vddiv 0 clkgate
.else
CDIVIN  clk 0 20f
RFBIDLE fb  0 1meg
RTCLK   tclk 0 1meg
.endif

* tile load and PFD input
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

.control
set num_threads=1
option method=trap

* Results that outlive one run are kept in the constants plot.
setplot const
let supplypwl = @vsup[pwl]
let vdd0 = supplypwl[3]
let vtop = vdd0 - 0.50
let vbot = 0.35
let vmid = (vbot + vtop) / 2
let wstep = (vtop - vbot) / 4
let pi4 = 3.14159265 / 4
let fr = vector(60)
let vgrid = vector(5)
let tset = vector(3)
let tset[1] = -40
let tset[2] = 125
let twin = 0
let mid = vector(12)
let lockv = vector(11)
let lockb = vector(11)
let overlap = 1e6
let worst = 0
let fnom = 0
let sup = 0
let sdown = 0
let ssine = 0
let fwin = vector(4)
let startone = 0
let starttwo = 0
let startslow = 0
let tfrom = 0
let tto = 0
let freq = 0
let fest = 0
let vpick = 0
let slot = 0
let sstep = 20p
let vs = 0
foreach k 0 1 2 3 4
  let vgrid[$k] = vbot + $k * wstep
end

* ------------------------------------------------------------------------------
* Tuning points
* ------------------------------------------------------------------------------

* Five points across the window in each band, at the corner's temperature and
* at -40 C and 125 C for the temperature hold. Each run is sized from the
* frequency expected from the points already run, so that it holds 50 steps
* a cycle and about eight cycles, or five at the other temperatures, after two
* to settle. These runs need no filter. A set at the corner's own temperature
* is copied, not run again.
* At another temperature the corner's frequency at the same point is scaled
* by the ratio found at the point above. At ss and 1.14 V the window's top
* runs four times faster at 125 C than at -40 C, and a run stepped for the
* cold frequency stopped on a time step too small.
* The band, VCTRL and temperature change by alter and option, because a
* reset parses the netlist again, which takes about as long as a run. The
* deck is parsed without the filter, preset and pumps (full = 0) for them.
foreach tidx 0 1 2
  if $tidx = 1
    option temp=-40
  end
  if $tidx = 2
    option temp=125
  end
  foreach band 0 1 2 3
    if $band = 0
      alter EB0 gain=0
      alter EB1 gain=0
    end
    if $band = 1
      alter EB0 gain=1
      alter EB1 gain=0
    end
    if $band = 2
      alter EB0 gain=0
      alter EB1 gain=1
    end
    if $band = 3
      alter EB0 gain=1
      alter EB1 gain=1
    end
    foreach k 0 1 2 3 4
      let slot = $tidx * 20 + $band * 5 + $k
      let twin = 0
      if $tidx gt 0
        if abs(tset[$tidx] - tset[0]) lt 0.5
          let twin = 1
        end
      end
      if twin gt 0
        let fr[$&slot] = fr[$band * 5 + $k]
      else
        if $tidx gt 0
          let fest = fr[$band * 5 + $k] * 1e6
          if $k gt 0
            if fr[slot - 1] gt 0
              if fr[$band * 5 + $k - 1] gt 0
                let fest = fest * fr[slot - 1] / fr[$band * 5 + $k - 1]
              end
            end
          end
        else
          if $band gt 0
            let fest = fr[slot - 5] * 1.25e6
          else
            if $k = 0
              let fest = 2e9
            end
          end
        end
        if fest lt 5e7
          let fest = 5e7
        end
        let vd = vdd0 - vgrid[$k]
        alter VCTRLS dc=$&vd
        let tstep = 0.02 / fest
        let tfrom = 1n + 2 / fest
        let tstop = tfrom + 9 / fest
        if $tidx = 0
          if $band = 0
            let tstop = tfrom + 22 / fest
          end
        else
          let tstop = tfrom + 5 / fest
        end
        tran $&tstep $&tstop
        if $tidx = 0
          let tset[0] = mean(v(tcircuit))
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
          let freq = (count - 1) / (tlast - tfirst)
          let fest = freq
        end
        let fr[$&slot] = freq / 1e6
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Range and overlap
* ------------------------------------------------------------------------------

* A band whose bottom does not oscillate leaves no finite overlap, so its
* pair is skipped and the bottom prints as 0.
foreach k 0 1 2
  let top = $k * 5
  let bottom = ($k + 1) * 5 + 4
  if fr[bottom] gt 0
    let share = (fr[top] - fr[bottom]) / fr[bottom] * 100
    if share lt overlap
      let overlap = share
    end
  end
end
foreach band 0 1 2 3
  let top = $band * 5
  let centre = top + 2
  let bottom = top + 4
  let ftop = fr[top]
  let fcentre = fr[centre]
  let fbottom = fr[bottom]
  echo "band{$band}_top_mhz = $&ftop"
  echo "band{$band}_mid_mhz = $&fcentre"
  echo "band{$band}_bottom_mhz = $&fbottom"
  let fcold = fr[centre + 20]
  let fhot = fr[centre + 40]
  echo "band{$band}_mid_cold_mhz = $&fcold"
  echo "band{$band}_mid_hot_mhz = $&fhot"
end
let fmin = fr[4]
let fmax = fr[15]
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&overlap"

* ------------------------------------------------------------------------------
* Lock points
* ------------------------------------------------------------------------------

* For each temperature set (0 corner, 1 at -40 C, 2 at 125 C) the band search
* picks the band whose mid-window frequency lies nearest N x 50 MHz. The lock
* point is found in a band of a set by linear interpolation of ln f between
* the tuning points. A target beyond a band's ends locks at that window edge.
* The hold runs take the band picked at one temperature end and lock it at
* the other (pass 1 picks at -40 C, pass 2 at 125 C).
let lockmargin = 1
let holdmargin = 1
let holdn = 0
let holdpass = 0
let holdband = 0
let holdv = 0
foreach pass 0 1 2
  foreach n 10 11 12 13 14 15 16 17 18 19 20
    let target = $n * 50
    if $pass = 0
      let pickset = 0
      let lockset = 0
    end
    if $pass = 1
      let pickset = 1
      let lockset = 2
    end
    if $pass = 2
      let pickset = 2
      let lockset = 1
    end
    let pick = 0
    let best = 1e9
    foreach band 0 1 2 3
      let slot = pickset * 20 + $band * 5 + 2
      if abs(fr[slot] - target) lt best
        let best = abs(fr[slot] - target)
        let pick = $band
      end
    end
    let base = lockset * 20 + pick * 5
    let vlock = vbot
    if fr[base + 4] ge target
      let vlock = vtop
    end
    foreach k 0 1 2 3
      let fhigh = fr[base + $k]
      let flow = fr[base + $k + 1]
      if flow lt 1
        let flow = 1
      end
      if fhigh ge target
        if flow lt target
          let vlock = vgrid[$k] + (ln(fhigh) - ln(target)) / (ln(fhigh) - ln(flow)) * wstep
        end
      end
    end
    let margin = vlock - vbot
    if vtop - vlock lt margin
      let margin = vtop - vlock
    end
    if $pass = 0
      let slot = $n - 10
      let lockv[$&slot] = vlock
      let lockb[$&slot] = pick
      echo "lock_vctrl_n$n = $&vlock"
      echo "lock_band_n$n = $&pick"
      if margin lt lockmargin
        let lockmargin = margin
      end
    else
      if margin lt holdmargin
        let holdmargin = margin
        let holdn = $n
        let holdpass = $pass
        let holdband = pick
        let holdv = vlock
      end
    end
  end
end
let lockmargin = lockmargin * 1000
let holdmargin = holdmargin * 1000
echo "lock_margin_mv = $&lockmargin"
echo "hold_margin_mv = $&holdmargin"
echo "hold_worst_n = $&holdn"
echo "hold_worst_pass = $&holdpass"
echo "hold_worst_band = $&holdband"
echo "hold_worst_vctrl = $&holdv"

* ------------------------------------------------------------------------------
* Supply sensitivity
* ------------------------------------------------------------------------------

* At the lock points of N = 20 and N = 10, in the bands picked there, with
* 50 steps a cycle, the supply is held at nominal, stepped by +5 % and -5 %,
* and modulated by a 5 % sine at 10 MHz, read from four half-period windows
* in quadrature. Cp alone stands for the filter, because the source holds
* VCTRL. The band, VCTRL and supply change by alter, as in the tuning runs.
reset
foreach point 1000 500
  if $point = 1000
    let slot = 10
  else
    let slot = 0
  end
  let pick = lockb[slot]
  let vpick = lockv[slot]
  alter EB0 gain=0
  alter EB1 gain=0
  if pick eq 1
    alter EB0 gain=1
  end
  if pick eq 2
    alter EB1 gain=1
  end
  if pick eq 3
    alter EB0 gain=1
    alter EB1 gain=1
  end
  let vd = vdd0 - vpick
  alter VCTRLS dc=$&vd
  let sstep = 20e-12 * 1000 / $point

  * The 1 us ramp below keeps this VDROP, which sets VCTRL's starting point
  * through the open switch. The default VDROP moves that point by 2 uV, and
  * the start then reads 30 ns instead of 40 ns at tt.
  alterparam vdrop=$&vd
  alter @vsine[sin] = [ 0 0 10meg 10n 0 0 ]

  foreach step 0 1 2
    let vs = vdd0
    if $step = 1
      let vs = 1.05 * vdd0
    end
    if $step = 2
      let vs = 0.95 * vdd0
    end
    alter @vsup[pwl] = [ 0 $&vs 1n $&vs ]
    alter @vdiv[pwl] = [ 0 0 1n $&vs ]
    tran $&sstep 30n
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

  let vs = vdd0
  alter @vsup[pwl] = [ 0 $&vs 1n $&vs ]
  alter @vdiv[pwl] = [ 0 0 1n $&vs ]
  let amp = 0.05 * vdd0
  alter @vsine[sin] = [ 0 $&amp 10meg 10n 0 0 ]
  tran $&sstep 135n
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
echo "supply_sens = $&worst"

* ------------------------------------------------------------------------------
* Start after a supply ramp
* ------------------------------------------------------------------------------

* VDD ramps in 1 us with VCTRL left to the filter, the idle pumps and the
* preset, whose input follows VDD. The slowest band is the last to start.
alterparam full=1
alterparam lvb0=0
alterparam lvb1=0
alterparam fctrl=0
alterparam fpreset=1
alterparam fforce=0
alterparam ikick=0
alterparam vinit=0
alterparam tramp=1u
reset

* Up to 0.5 us VDD is below 0.65 V, VBN below 0.11 V and the ring still, so
* that part runs without the 100 ps limit, on the truncation error's steps.
* The resume reads the limit again and keeps it to the end. The stop is
* deleted first, or the run would stop again at its next point.
set nostepsizelimit
stop when time > 0.5u
tran 100p 1.6u
unset nostepsizelimit
delete all
resume

* Settled frequency from the last 100 ns, then 20 ns windows from the end of
* the ramp. Start is the end of the last window outside 10 %. At ss, 1.14 V
* and -40 C the preset brings VCTRL to mid-window only about 300 ns after the
* ramp, so the run lasts 0.6 us past it. A ring that never settles reads
* 2000 ns, beyond the row's limit.
let level = v(clk) - vdd0 / 2
let npt = length(level)
let before = level[0,npt-2]
let after = level[1,npt-1]
let tafter = time[1,npt-1]
let tbefore = time[0,npt-2]
let edges = (before lt 0) & (after ge 0) & (tafter gt 1.5u)
let count = mean(edges) * length(edges)
let fsettled = 0
if count gt 2.5
  meas tran tfirst when level=0 rise=1 td=1.5u
  meas tran tlast when level=0 rise=last
  let edges = (before lt 0) & (after ge 0) & (tafter ge tfirst) & (tbefore lt tlast)
  let count = mean(edges) * length(edges)
  let fsettled = (count - 1) / (tlast - tfirst)
end
let startone = 2000
if fsettled gt 0
  let startone = 0
  let tfrom = 1u
  while tfrom lt 1.5u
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
* settled frequency is read from 200 ns on. A ring that never settles reads
* 2000 ns.
alterparam vinit=1
alterparam tramp=1n
alterparam fpreset=0
alterparam fctrl=1
alterparam fforce=1
let vd = vdd0 - (vbot + vtop) / 2
alterparam vdrop=$&vd
reset
tran 50p 250n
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
let starttwo = 2000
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

* The bias generator alone, with the ring's stages as static loads, the
* filter, the idle pumps and the preset, on a 1 ms ramp of VDD, where a
* zero-current state would hold with VBN near VSS. Its start is the time
* after the ramp at which VBN last lies outside 10 % of its final value.
alterparam vinit=0
alterparam tramp=1m
alterparam fpreset=1
alterparam fctrl=0
alterparam fforce=0
alterparam slow=1
reset

* The ramp takes 0.5 us steps. With 1 us steps, trap stopped on a time step too
* small at VCTRL near 0.74 ms at ss, 1.14 V and -40 C, although the waveforms
* were smooth, and a 0.5 us run ends within 1 uV of VBN at every other corner.
tran 0.5u 1.003m 0 0.5u
let itail = v(vbn)
let npt = length(itail)
let ifinal = itail[npt-1]
let startslow = 2000
if ifinal gt 0.15
  let startslow = 0
  let late = (time gt 1m) & (abs(itail / ifinal - 1) gt 0.1)
  if mean(late) gt 0
    let startslow = (max(late * time) - 1m) / 1n
  end
end
echo "start_slow_vbn = $&ifinal"
echo "start_slow_ns = $&startslow"
alterparam slow=0
alterparam tramp=1n
alterparam vinit=1
alterparam fpreset=0
alterparam fctrl=1

let startworst = startone
if starttwo gt startworst
  let startworst = starttwo
end
if startslow gt startworst
  let startworst = startslow
end
echo "start_ns = $&startworst"

* ------------------------------------------------------------------------------
* Divider at the fastest ring
* ------------------------------------------------------------------------------

* Band 3 with VCTRL at 0 V, where the clamp holds the ring, and N = 10 (EXT
* high, P1 high). Every whole FB period after 10 ns must hold exactly ten CLK
* periods, and TCLK must repeat every CLK edge. Each run takes 25 steps a
* cycle, as the divider bench does, and about seven FB periods at the
* frequency expected. The margin case then holds VBN above its clamped value,
* found by a secant of two ring runs, so that the ring runs at least 10 %
* faster, and counts again. The secant aims at 12 %, because the frequency
* bends over as VBN rises.
alterparam fforce=0
alterparam ikick=100u
alterparam full=0
alterparam lvb0=1
alterparam lvb1=1
alterparam vdrop=$&vdd0
setplot const
let vbnclamp = 0
let fclamp = 0
let dividerok = 1
let vprobe = vector(2)
let fprobe = vector(2)
let vb = 0
let tprobe = 15n
foreach case 0 1
  if $case = 1
    let vprobe[0] = vbnclamp + 0.03
    let vprobe[1] = vbnclamp + 0.06
    alterparam withdiv=0
    alterparam fboost=1
    reset

    * The probe runs stop 16 clamped periods after 3 ns, four more than they read.
    if fclamp gt 0
      let tprobe = 3n + 16 / (fclamp * 1e6)
    end
    if tprobe gt 15n
      let tprobe = 15n
    end
    foreach j 0 1
      let vb = vprobe[$j]
      alter VBOOST dc=$&vb
      tran 5p $&tprobe
      let diff = v(outp) - v(outn)
      meas tran tfirst when diff=0 rise=2 td=3n
      meas tran tlast when diff=0 rise=12 td=3n
      let fprobe[$j] = 10 / (tlast - tfirst) / 1e6
    end
    * A target below the first probe is drawn from the clamped point instead,
    * because the secant of the probes, taken back past the first, falls short
    * where the ring rises steeply above the clamp (ss at -40 C).
    let vb = vprobe[1]
    let ftarget = 1.12 * fclamp
    if fprobe[0] ge ftarget
      if fprobe[0] gt fclamp
        let vb = vbnclamp + (ftarget - fclamp) * (vprobe[0] - vbnclamp) / (fprobe[0] - fclamp)
      end
    else
      if fprobe[1] gt fprobe[0]
        let vb = vprobe[0] + (ftarget - fprobe[0]) * (vprobe[1] - vprobe[0]) / (fprobe[1] - fprobe[0])
      end
    end
    if vb gt vdd0
      let vb = vdd0
    end
    alterparam vboost=$&vb
  end
  alterparam withdiv=1
  reset
  let fclk = fr[15] * 1.2e6
  if $case = 1
    let fclk = 1.12 * fclamp * 1e6
  end
  let tstep = 0.04 / fclk
  let tstop = 10n + 70 / fclk
  tran $&tstep $&tstop
  let level = v(clk) - vdd0 / 2
  let npt = length(level)
  let before = level[0,npt-2]
  let after = level[1,npt-1]
  let tafter = time[1,npt-1]
  let tbefore = time[0,npt-2]
  let gated = v(tclk) - vdd0 / 2
  let gbefore = gated[0,npt-2]
  let gafter = gated[1,npt-1]
  let fblevel = v(fb) - vdd0 / 2
  let fbbefore = fblevel[0,npt-2]
  let fbafter = fblevel[1,npt-1]
  let fbedges = (fbbefore lt 0) & (fbafter ge 0) & (tafter gt 10n)
  let fbcount = mean(fbedges) * length(fbedges)
  let caseok = 0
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
  * An FB period is counted between points half a period before the CLK
  * edges that lead its FB edges as the first one does, and TCLK from its
  * first edges after those. FB's own crossing can fall within a few ps of a
  * CLK or TCLK edge, which then counts in either period.
  let gedges = (gbefore lt 0) & (gafter ge 0) & (tafter gt 10n)
  let gtotal = mean(gedges) * length(gedges)
  if fbcount gt 2.5 & fclk gt 0 & gtotal gt 2.5
    let caseok = 1
    let half = 0.5 / (fclk * 1e6)
    meas tran tfbfirst when fblevel=0 rise=1 td=10n
    let tsearch = tfbfirst - 2 * half
    meas tran tcfirst when level=0 rise=1 td=$&tsearch
    let lead = tfbfirst - tcfirst + half
    let k = 1
    while k lt fbcount - 1.5
      let kn = k + 1
      meas tran tfbk when fblevel=0 rise=$&k td=10n
      meas tran tfbn when fblevel=0 rise=$&kn td=10n
      let tfrom = tfbk - lead
      let tto = tfbn - lead
      meas tran tck when level=0 rise=1 td=$&tfrom
      meas tran tcn when level=0 rise=1 td=$&tto
      let tfrom = tck - half
      let tto = tcn - half
      let edges = (before lt 0) & (after ge 0) & (tafter gt tfrom) & (tafter le tto)
      let count = mean(edges) * length(edges)
      meas tran tgk when gated=0 rise=1 td=$&tck
      meas tran tgn when gated=0 rise=1 td=$&tcn
      let tfrom = tgk - half
      let tto = tgn - half
      let gedges = (gbefore lt 0) & (gafter ge 0) & (tafter gt tfrom) & (tafter le tto)
      let gcount = mean(gedges) * length(gedges)
      if abs(count - 10) gt 0.5
        let caseok = 0
      end
      if abs(gcount - 10) gt 0.5
        let caseok = 0
      end
      let periods = periods + 1
      let k = k + 1
    end
  end
  if periods lt 2
    let caseok = 0
  end
  if caseok lt 1
    let dividerok = 0
  end
  if $case = 0
    let fclamp = fclk
    let vbnclamp = mean(v(vbn))
    echo "divider_clk_mhz = $&fclk"
    echo "divider_vbn = $&vbnclamp"
    echo "divider_periods = $&periods"
    echo "divider_top_ok = $&caseok"
  else
    let boost = 0
    if fclamp gt 0
      let boost = (fclk / fclamp - 1) * 100
    end
    if boost lt 10
      let caseok = 0
      let dividerok = 0
    end
    echo "divider_margin_clk_mhz = $&fclk"
    echo "divider_margin_pct = $&boost"
    echo "divider_margin_ok = $&caseok"
  end
end
alterparam fboost=0
echo "divider_ok = $&dividerok"
.endc

.end
