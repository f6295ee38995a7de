PFD and charge pumps with the loop filter, preset and bias input
* ------------------------------------------------------------------------------
* pfdcp.sp    Pump mismatch and static phase error
* ------------------------------------------------------------------------------

.include ../circuits/pfd.spice
.include ../circuits/chargepump.spice
.include ../circuits/filter.spice
.include ../circuits/preset.spice
.include ../circuits/biasgen.spice
.include sg13g2_stdcell.spice

.param offset = 0
.param vstart = 0.58
.csparam supply = {vdd}

VDD     vdd     0   {vdd}
VHOLD   hold    0   0
VPRESET preset  0   0

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------

* Both 50 MHz clocks pass two kit inverters, and FB lags REF by offset.
VREF    refin   0   pulse(0 {vdd} 5n         100p 100p 9.9n 20n)
VFB     fbin    0   pulse(0 {vdd} {5n+offset} 100p 100p 9.9n 20n)
XREFA   refa    refin  vdd 0 sg13g2_inv_1
XREFB   ref     refa   vdd 0 sg13g2_inv_2
XFBA    fba     fbin   vdd 0 sg13g2_inv_1
XFBB    fb      fba    vdd 0 sg13g2_inv_2

* ------------------------------------------------------------------------------
* Detector, pumps and filter as wired in the PLL
* ------------------------------------------------------------------------------

* Frequency rises as VCTRL falls, so the detector's UP drives the sinking side.
XPFD    ref fb hold up upb dn dnb vdd 0 pfd
XPUMPI  dn dnb up upb vctrl vbn vdd 0 chargepump
XPUMPP  dn dnb up upb vbp   vbn vdd 0 chargepump
XFILTER vctrl vbp vdd filter
XPRESET preset vctrl vbp vdd 0 preset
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

.ic v(vctrl)={vstart}

* A 1 Tohm shunt on every node settles the floating switch nodes of the idle
* pumps in the operating point. It adds under 1 pA to VCTRL.
.options rshunt=1e12

* ------------------------------------------------------------------------------
* Pump for the DC mismatch sweep
* ------------------------------------------------------------------------------

* Its bias generator sees the swept output as VCTRL, so the pump current
* follows the window as it does on C1.
VSWEEP  sweep   0   0.6
VUPM    upm     0   {vdd}
VUPBM   upbm    0   0
VDNM    dnm     0   0
VDNBM   dnbm    0   {vdd}
XPUMPM  upm upbm dnm dnbm sweep vbnm vdd 0 chargepump
XBIASM  sweep vbpm vbnm vdd 0 biasgen

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Mismatch over the control window
* ------------------------------------------------------------------------------

let low  = 0.35
let high = supply - 0.40
dc VSWEEP $&low $&high 0.01
let iup = i(vsweep)
alter VUPM dc = 0
alter VUPBM dc = $&supply
alter VDNM dc = $&supply
alter VDNBM dc = 0
dc VSWEEP $&low $&high 0.01
let idn = -i(vsweep)
let spread = 200 * abs(dc1.iup - idn) / (dc1.iup + idn)
let mismatch = vecmax(spread)
set mismatch = $&mismatch

* ------------------------------------------------------------------------------
* Static phase error at three points of the window
* ------------------------------------------------------------------------------

* Each point runs two offsets. VCTRL is sampled between pulses one cycle apart
* after three cycles of settling, and the offset of zero drift is interpolated.
* The top point sits 0.1 V inside the window, where the pump still carries
* about 6 uA. Above it the ring runs far below 500 MHz and the pump current
* falls to 1 uA or less.
let middle = (low + high) / 2
let top = high - 0.10
set points = ( $&low $&middle $&top )
set worst = 0
foreach point $points
  alterparam vstart = $point
  alterparam offset = -40e-12
  reset
  tran 50p 95n
  linearize v(vctrl)
  let early = (v(vctrl)[1900] - v(vctrl)[1500]) * 1e6
  set early = $&early
  alterparam offset = 40e-12
  reset
  tran 50p 95n
  linearize v(vctrl)
  let late = (v(vctrl)[1900] - v(vctrl)[1500]) * 1e6
  let zero = -40 - 80 * ($early) / (late - ($early))
  let error = abs(zero)
  if late >= $early
    let error = 1000
  end
  echo "VCTRL $point V: drift $early and $&late uV a cycle at -40 and 40 ps, zero drift at $&zero ps"
  if error > $worst
    set worst = $&error
  end
end

echo "mismatch_pct = $mismatch"
echo "phase_error_ps = $worst"
.endc

.end
