Pitvane comparator bench
* ------------------------------------------------------------------------------
* vcmp.sp    Comparator offset, decision time and kickback
* ------------------------------------------------------------------------------

.include ../circuits/vcmp.spice
.include sg13g2_stdcell.spice

.csparam supply   = {vdd}
.param   trackoff = 1
.param   enstart  = {vdd}

VDD    vdd    0      {vdd}
VDDC   vddc   0      {vdd}

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

* The 50 MHz reference is gated by TRACK in a kit AND cell, as at the top
* level. Rising edges at 2, 22, 42 and 62 ns (50 % at the pin about
* 0.15 ns later). TRACK falls at trackoff, which only the idle run sets.
VREF   ref    0      pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
VTRACK track  0      pwl(0 {vdd} {trackoff} {vdd} {trackoff+0.1n} 0)
XGATE  clk    ref    track  vdd 0 sg13g2_and2_1
XWCLK  clk    0      cparasitic c=3f

* ------------------------------------------------------------------------------
* VCTRL and the preset tap
* ------------------------------------------------------------------------------

* VCTRL is C1 (80 pF to VDD, less than the drawn 128 pF, so VCTRL moves are
* upper bounds) fed through 100 kohm, which passes no charge within a run,
* as the pumps pass none outside their pulses. VKICK carries INP's current.
VLEVEL level  0      0.5
RCTRL  level  vctrl  100k
CC1    vctrl  vdd    80p
VKICK  vctrl  inp    0
XWINP  inp    0      cparasitic c=5f

* The tap is the ladder's 1 kohm with 300 fF of switch junctions. It sits
* at LEVEL + PRE through the first cycle and at LEVEL - PROBE from 12 ns,
* the first fall of CLK, as the logic would step the code.
VPRE   pre    0      0
VPROBE probe  0      0
VSTEP  step   0      pwl(0 1 12n 1 12.5n 0)
BTAP   tapset 0      V = v(level) - v(probe) + v(pre) * v(step)
RTAP   tapset inn    1k
CTAP   inn    0      300f
XWINN  inn    0      cparasitic c=5f

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

* The runs start with the preamplifier awake, as after a first CLK pulse,
* except the idle run, which starts from rest.
XDUT   clk    inp    inn    out    vddc 0 vcmp
COUT   out    0      5f
.ic v(xdut.en) = {enstart}

.control
set num_threads=1
option method=trap

* Every vector that outlives a run is made here in the const plot, since a
* vector made after a run belongs to that run's plot and is lost with it.
setplot const
let try     = 0
let swing   = 0
let lo      = 0
let hi      = 0
let vlo     = 0
let vhi     = 0
let k       = 0
let steps   = 0
let li      = 0
let di      = 0
let lv      = 0
let delay   = 0
let tlate   = 0
let net     = 0
let ratio   = 0
let idraw   = 0
let rises   = vector(3) * 0
let falls   = vector(3) * 0
let rset    = vector(3) * 0
let fset    = vector(3) * 0
let widest  = 0
let decide  = vector(3) * 0
let kick    = 0
let peak    = 0
let couple  = 0
let clocked = 0

let low    = 0.40
let high   = supply - 0.55
let middle = (low + high) / 2
let levels = vector(3)
let levels[0] = middle
let levels[1] = low
let levels[2] = high

* ------------------------------------------------------------------------------
* Trip points by binary search
* ------------------------------------------------------------------------------

* The first cycle decides at PRE = +10 mV (OUT low) or -10 mV (OUT high) and
* the second at the probe, 10 ns after the tap's step, so the search finds
* the rising and the falling trip point apart. Their difference is the
* hysteresis, and it holds what the step has not settled. The trip point is
* INP - INN at the pins at the probe's CLK edge, midway between the nearest
* probes either side. Mid-span takes 7 steps over +/-4 mV (0.06 mV apart),
* each end 5 steps over +/-2.5 mV about the mid-span result.
let li = 0
while li lt 3
  let lv = levels[li]
  alter VLEVEL dc = $&lv
  let di = 0
  while di lt 2
    if di eq 0
      alter VPRE dc = 10m
    else
      alter VPRE dc = -10m
    end
    if li eq 0
      let lo = -4m
      let hi = 4m
      let steps = 7
    else
      let lo = (rset[0] + fset[0]) / 2 - 2.5m
      let hi = (rset[0] + fset[0]) / 2 + 2.5m
      let steps = 5
    end
    let vlo = lo
    let vhi = hi
    let k = 0
    while k lt steps
      let try = (lo + hi) / 2
      alter VPROBE dc = $&try
      tran 100p 28.5n
      meas tran tedge when v(clk)=supply/2 rise=2
      meas tran vp find v(inp) at=tedge
      meas tran vn find v(inn) at=tedge
      meas tran vo find v(out) at=28n
      if vo gt supply/2
        let hi = try
        let vhi = vp - vn
      else
        let lo = try
        let vlo = vp - vn
      end
      let k = k + 1
    end
    if li eq 0
      if abs(vhi - vlo) gt widest
        let widest = abs(vhi - vlo)
      end
    end
    if di eq 0
      let rises[li] = (vlo + vhi) / 2
      let rset[li] = (lo + hi) / 2
    else
      let falls[li] = (vlo + vhi) / 2
      let fset[li] = (lo + hi) / 2
    end
    let di = di + 1
  end
  let li = li + 1
end

let offset = abs(rises[0])
if abs(falls[0]) gt offset
  let offset = abs(falls[0])
end
let rmv = rises[0] * 1e3
let fmv = falls[0] * 1e3
let hmv = (rises[0] - falls[0]) * 1e3
let omv = offset * 1e3
let wmv = widest * 1e3
echo "offset_rise_mv = $&rmv"
echo "offset_fall_mv = $&fmv"
echo "hysteresis_mv = $&hmv"
echo "offset_step_mv = $&wmv"
echo "offset_mv = $&omv"

* ------------------------------------------------------------------------------
* Decision time and kickback at 1 mV of overdrive
* ------------------------------------------------------------------------------

* At each level the first cycle sets OUT the other way, and the second
* decides 1 mV beyond that direction's trip point. Cycles 3 and 4 repeat
* the decision, and the charge through VKICK over them (41 to 81 ns, from
* 1 ns before a rising edge) gives the net charge of one cycle. A decision
* that does not come within 9 ns is printed as 100 ns.
let li = 0
while li lt 3
  let lv = levels[li]
  alter VLEVEL dc = $&lv
  let di = 0
  while di lt 2
    if di eq 0
      let try = rset[li] + 1m
      alter VPRE dc = 10m
      let swing = 10m + try
    else
      let try = fset[li] - 1m
      alter VPRE dc = -10m
      let swing = -10m + try
    end
    alter VPROBE dc = $&try
    tran 100p 81.5n
    meas tran tedge when v(clk)=supply/2 rise=2
    let tlate = tedge + 9n
    meas tran vlate find v(out) at=tlate
    let delay = 100
    if di eq 0
      if vlate gt supply/2
        meas tran tout when v(out)=supply/2 rise=1 from=$&tedge
        let delay = (tout - tedge) * 1e9
      end
    else
      if vlate lt supply/2
        meas tran tout when v(out)=supply/2 fall=1 from=$&tedge
        let delay = (tout - tedge) * 1e9
      end
    end
    if delay gt decide[li]
      let decide[li] = delay
    end

    * charge onto INP, net over two cycles and peak within one
    let charge = integ(i(vkick))
    meas tran qstart find charge at=1n
    meas tran qstep find charge at=21n
    meas tran qfrom find charge at=41n
    meas tran qto find charge at=81n
    meas tran qmax max charge from=41n to=61n
    meas tran qmin min charge from=41n to=61n
    let net = abs(qto - qfrom) / 2
    if net gt kick
      let kick = net
    end
    if qmax - qfrom gt peak
      let peak = qmax - qfrom
    end
    if qfrom - qmin gt peak
      let peak = qfrom - qmin
    end

    * The tap's step at 12 ns moves charge onto INP through the first
    * stage's common source.
    let ratio = abs((qstep - qstart) / swing)
    if ratio gt couple
      let couple = ratio
    end
    if li eq 0
      meas tran isup avg i(vddc) from=41n to=81n
      let idraw = -isup
      if idraw gt clocked
        let clocked = idraw
      end
    end
    let di = di + 1
  end
  let li = li + 1
end

let worst = decide[0]
if decide[1] gt worst
  let worst = decide[1]
end
if decide[2] gt worst
  let worst = decide[2]
end
let dmid  = decide[0]
let dlow  = decide[1]
let dhigh = decide[2]
let kfc   = kick * 1e15
let pfc   = peak * 1e15
let kuv   = kick / 80p * 1e6
let cff   = couple * 1e15
let iua   = clocked * 1e6
echo "decision_mid_ns = $&dmid"
echo "decision_low_ns = $&dlow"
echo "decision_high_ns = $&dhigh"
echo "decision_ns = $&worst"
echo "kick_peak_fc = $&pfc"
echo "kick_vctrl_uv = $&kuv"
echo "kickback_fc = $&kfc"
echo "tap_coupling_ff = $&cff"
echo "supply_clocked_ua = $&iua"

* ------------------------------------------------------------------------------
* Wake from rest and idle currents
* ------------------------------------------------------------------------------

* From rest, two CLK pulses and then TRACK low at 35 ns. The first cycle
* draws the preamplifier's gate charge from C1 (0 to 21 ns). The idle
* currents are read at 380 to 400 ns, and the enable's hold is the time from
* the last CLK fall (32 ns) until the supply falls below 1 uA.
alterparam trackoff = 35n
alterparam enstart = 0
reset
alter VLEVEL dc = $&middle
alter VPRE dc = 0
alter VPROBE dc = 0

* Steps of up to 1 ns, against 100 ps in the clocked runs, because this run
* only wakes and settles. Its figures moved by under 0.3 % at tt, slow and
* fast.
tran 100p 400n 0 1n
let charge = integ(i(vkick))
meas tran qwake find charge at=21n
let isupply = -i(vddc)
meas tran iidle avg isupply from=380n to=400n
meas tran ileak avg i(vkick) from=380n to=400n
meas tran iend find isupply at=400n
let hold = 400
if iend lt 1u
  meas tran toff when isupply=1u fall=last
  let hold = (toff - 32n) * 1e9
end
let wfc = abs(qwake) * 1e15
let wuv = abs(qwake) / 80p * 1e6
let ina = iidle * 1e9
let lna = abs(ileak) * 1e9
echo "wake_charge_fc = $&wfc"
echo "wake_vctrl_uv = $&wuv"
echo "supply_idle_na = $&ina"
echo "inp_leak_na = $&lna"
echo "enable_hold_ns = $&hold"
.endc

.end
