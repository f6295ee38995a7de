PFD and charge pumps with the loop filter, preset and bias input
* ------------------------------------------------------------------------------
* pfdcp.sp    Pump mismatch and static phase error
* ------------------------------------------------------------------------------

.include ../circuits/pfd.spice
.include ../circuits/pumps.spice
.include ../circuits/filter.spice
.include ../circuits/preset.spice
.include ../circuits/biasgen.spice
.include sg13g2_stdcell.spice

.param vstart = 0.525
.csparam supply = {vdd}

VDD     vdd     0   {vdd}
VPRESET preset  0   0

* HOLD keeps the detector in reset through the operating point, because its
* latches can otherwise settle with one pump on.
VHOLD   hold    0   pwl(0 {vdd} 2n {vdd} 2.1n 0)

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------

* Both 50 MHz clocks pass two kit inverters. FB leads REF by 40 ps in the first
* cycle and lags it by 40 ps in the second, so one run gives both offsets.
VREF    refin   0   pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
VFB     fbin    0   pwl(0 0 9.96n 0 10.06n {vdd} 19.96n {vdd} 20.06n 0
+                       30.04n 0 30.14n {vdd} 40.04n {vdd} 40.14n 0)
XREFA   refa    refin  vdd 0 sg13g2_inv_1
XREFB   ref     refa   vdd 0 sg13g2_inv_2
XFBA    fba     fbin   vdd 0 sg13g2_inv_1
XFBB    fb      fba    vdd 0 sg13g2_inv_2

* The step control does not shorten its steps around the pump pulses, so an
* 18 GHz sine on a capacitor holds them near 7 ps through its truncation
* error, from just before each rising edge until the pumps are off 1.3 ns
* later (at slow the pump switches still move 1 ns after the edge). A point
* list every 20 ps read up to 3.5 ps low, because ngspice drops to first
* order at every breakpoint.
BSTEPA  stepa   0   V = u(time - 9.9n) * u(11.2n - time) * sin(2 * pi * 18e9 * (time - 9.9n))
BSTEPB  stepb   0   V = u(time - 29.9n) * u(31.2n - time) * sin(2 * pi * 18e9 * (time - 29.9n))
CSTEPA  stepa   0   1p
CSTEPB  stepb   0   1p
RSTEPA  stepa   0   1k
RSTEPB  stepb   0   1k

* ------------------------------------------------------------------------------
* Detector, pumps and filter as wired in the PLL
* ------------------------------------------------------------------------------

* Frequency rises as VCTRL falls, so the detector's UP drives the sinking side.
XPFD    ref fb hold up upb dn dnb vdd 0 pfd
XPUMPS  up upb dn dnb vctrl vbp vbn 0 0 vdd 0 pumps
XFILTER vctrl vbp vdd filter
XPRESET preset 0 0 0 0 0 0 vdd vctrl vbp tap vdd 0 preset
XBIAS   vctrl vbp vbn vdd 0 biasgen

XWUP    up    0 cparasitic c=3f
XWUPB   upb   0 cparasitic c=3f
XWDN    dn    0 cparasitic c=3f
XWDNB   dnb   0 cparasitic c=3f
XWREF   ref   0 cparasitic c=4f
XWFB    fb    0 cparasitic c=4f
XWCTRL  vctrl 0 cparasitic c=15f
XWVBP   vbp   0 cparasitic c=15f
XWVBN   vbn   0 cparasitic c=15f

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

* C1 is open in a DC sweep, which leaves VCTRL with no DC path. SDC gives it
* one through 1 kohm in every operating point, so the sweeps converge without
* the transient fallback (which cost each sample about 25 s) and each
* transient run starts from VCTRL at VDCSET. SDC opens within 0.1 ns and then
* passes under 1 fA. It stands in for .ic, which only a reset can change, and
* a reset parses the netlist again (0.7 s a point).
.model dcswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15
VDCSET  vdcset  0       {vstart}
VDCON   dcon    0       pwl(0 1 0.1n 0)
SDC     vctrl   vdcset  dcon 0 dcswitch

* A 1 Tohm shunt on every node settles the floating switch nodes of the idle
* pumps in the operating point. It adds under 1 pA to VCTRL.
.options rshunt=1e12

* Every operating point here needs gmin stepping, so the direct attempt
* (about 100 iterations) is skipped.
.options noopiter

* ------------------------------------------------------------------------------
* Pump output for the DC mismatch sweep
* ------------------------------------------------------------------------------

* One output with its own reference and bias generator, which sees the
* swept output as VCTRL, so the pump current follows the window as it does
* on C1. The idle half has both switches open, because a half steered to
* DUMP for good pulls DUMP to a rail and the sweep then fails to converge.
* The transient runs leave this block out. It must stay last in the deck,
* because the mismatch draws follow the order of the instances, and leaving
* out anything placed earlier would give the transient runs other draws.
.param sweepout = 1
.if (sweepout == 1)
VSWEEP  sweep   0   0.6
VUPM    upm     0   {vdd}
VUPBM   upbm    0   0
VDNM    dnm     0   0
VDNBM   dnbm    0   0
XREFM   vbnm pdm vcpm vcnm ndm vdd 0 pumpref
XPUMPM  upm upbm dnm dnbm sweep pdm vcpm vcnm ndm vdd 0 chargepump
XBIASM  sweep vbpm vbnm vdd 0 biasgen
.endif

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Mismatch over the control window
* ------------------------------------------------------------------------------

let low  = 0.35
let high = supply - 0.50
dc VSWEEP $&low $&high 0.01
let iup = i(vsweep)
alter VUPBM dc = $&supply
alter VDNM dc = $&supply
dc VSWEEP $&low $&high 0.01
let idn = -i(vsweep)
let spread = 200 * abs(dc1.iup - idn) / (dc1.iup + idn)
let mismatch = vecmax(spread)
set mismatch = $&mismatch

* ------------------------------------------------------------------------------
* Static phase error across the lock span
* ------------------------------------------------------------------------------

* VCTRL is sampled in the quiet middle of each cycle (1, 21 and 41 ns) and the
* offset of zero drift is interpolated between the two cycles.
let first = 0.40
let step  = (supply - 0.55 - first) / 4
let points = first + step * vector(5)
set points = ( $&points )
set worst = 0
alterparam sweepout = 0
reset
foreach point $points
  alter VDCSET dc = $point
  tran 50p 42n 0 500p
  linearize v(vctrl)
  let lead = (v(vctrl)[420] - v(vctrl)[20]) * 1e6
  let lag  = (v(vctrl)[820] - v(vctrl)[420]) * 1e6
  let zero = -40 + 80 * lead / (lead - lag)
  let error = abs(zero)
  if lag >= lead
    let error = 1000
  end
  echo "VCTRL $point V: drift $&lead and $&lag uV a cycle at -40 and 40 ps, zero drift at $&zero ps"
  if error > $worst
    set worst = $&error
  end
end

echo "mismatch_pct = $mismatch"
echo "phase_error_ps = $worst"
.endc

.end
