* Pitvane behavioural loop at N = 20

* ------------------------------------------------------------------------------
* Loop parameters
* ------------------------------------------------------------------------------

* Gain and mid-window frequency of the fastest band at the typical corner, from
* the transistor oscillator; pump current near the 1 GHz lock point.

.param vdd    = 1.2
.param n      = 20
.param fout   = 1e9
.param icp    = 20u
.param r      = 4k
.param c1     = 80p
.param cp     = 2p
.param vmid   = 0.575
.param fmid   = 762e6
.param kv     = 4.9e9
.param tref   = 10n
.param perr   = 2n
.param tstop  = 3u

VDD vdd 0 {vdd}
VREF ref 0 PULSE(0 {vdd} {tref - 25p} 50p 50p 9.95n 20n)
VHOLD hold 0 0

* ------------------------------------------------------------------------------
* Oscillator and divider
* ------------------------------------------------------------------------------

* Phase is kept as cycles away from fout*time, so the integrator holds a small number.
Cphase phase 0 1
Bphase 0 phase I = {fmid} + {kv}*({vmid} - v(vbp)) - {fout}
Bfb fb 0 V = {vdd}*0.5*(1 + tanh(50*sin(2*pi*({fout}*time + v(phase))/{n})))

* ------------------------------------------------------------------------------
* PFD
* ------------------------------------------------------------------------------

Aedges [ref fb hold] [refd fbd holdd] sense
Ahigh one high
Aup one refd zero clear up upb flop
Adn one fbd zero clear dn dnb flop
Azero zero low
Aboth [up dn] both meet
Aclear [both holdd] clear either
Apump [up dn] [upa dna] drive

.model sense adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model high  d_pullup(load=0)
.model low   d_pulldown(load=0)
.model flop  d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model meet  d_and(rise_delay=180p fall_delay=20p)
.model either d_or(rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* ------------------------------------------------------------------------------
* Pumps and filter
* ------------------------------------------------------------------------------

* UP sinks from both nodes, because frequency rises as VBP falls
Bint  vctrl 0 I = {icp}*(v(upa) - v(dna))
Bprop vbp   0 I = {icp}*(v(upa) - v(dna))
C1 vdd vctrl {c1}
Cp vdd vbp {cp}
Ereplica copy 0 vctrl 0 1
Rreplica copy vbp {r}

.ic v(vctrl)={vmid} v(vbp)={vmid} v(phase)={n - fmid*(tref + perr)}

.tran 5p {tstop} 0 10p

.control
set num_threads=1
run
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl) v(phase)
.endc
.end
