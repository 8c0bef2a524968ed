* loop_behavioural: the Drynx loop on behavioural blocks, acquisition then tracking

* reference and mode
.param fref = 150e6
.param n = 16
.param ft = {n*fref}
.param tref = {1/fref}
.param pw = 75e-12
.param thandover = 3e-6
.param tstop = 7e-6

* ring: free-running frequency against vctl, injection correction per pulse
.param kring = 600e6
.param vcentre = 0.6
.param err0 = -0.005
.param fstep = 0.002
.param amp = 0.06
.param zero = 0
.param divoffset = 0

* charge pump and filter
.param icp = 30e-6
.param itrk = 3.75e-6
.param r1 = 7.6e3
.param c1 = 82e-12
.param c2 = 6e-12

* mode signals
vpfd pfd_en 0 pwl(0 1 {thandover} 1 {thandover+1e-12} 0)
vtrk trk_en 0 pwl(0 0 {thandover} 0 {thandover+1e-12} 1)

* reference edge at k*tref, injection pulse and tracking window after it
vref ref 0 pulse(0 1 0 10p 10p {tref/2} {tref})
vinj inj 0 pulse(0 1 0 1p 1p {pw} {tref})
vwin win 0 pulse(0 1 {pw+300e-12} 10p 10p 1n {tref})

* ring phase in cycles against an ideal 2.4 GHz clock
* The pulse adds s(phi) = -amp sin(4 pi (phi - zero)) cycles, spread over its width.
* phi is read from psi, the ring's phase at the reference edge, because the ring
* turns by 0.18 cycle during one pulse.
bfree free 0 v = {ft}*(1 + {err0} + {fstep}*u(time - {thandover})) + {kring}*(v(vctl) - {vcentre})
bpsi 0 psi i = v(free) - {ft} + v(trk_en)*v(inj)/{pw}*(-{amp})*sin(4*pi*(v(psi) - {zero}))
cpsi psi 0 1

* ring taps: s0 crosses rising at integer phase, s2 lags it by 90 degrees
bs0 s0 0 v = sin(2*pi*(v(psi) + {ft}*time))
bs2 s2 0 v = sin(2*pi*(v(psi) + {ft}*time - 0.25))

* divider: a rising edge every n ring cycles
bdiv div 0 v = ((v(psi) + {ft}*time - {divoffset})/{n} - floor((v(psi) + {ft}*time - {divoffset})/{n})) < 0.5 ? 1 : 0

* digital side
a_sig [ref div inj pfd_en] [dref ddiv dinj dpfd] bridge_in
a_tap [s0 s2] [ds0 ds2] bridge_tap
.model bridge_in adc_bridge(in_low=0.45 in_high=0.55)
.model bridge_tap adc_bridge(in_low=-1e-3 in_high=1e-3)
a_one one pullup
.model pullup d_pullup

* pfd with 150 ps in its reset
a_up one dref null rst up upn dff
a_dn one ddiv null rst dn dnn dff
a_both [up dn] both and150
a_off dpfd off inv
a_rst [both off] rst or
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
.model and150 d_and(rise_delay=150p fall_delay=150p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model or d_or(rise_delay=1p fall_delay=1p)

* sampler: timing on s0, polarity on s2, both at the pulse's rising edge
a_timing ds0 dinj null null timing timingn dff
a_polarity ds2 dinj null null polarity polarityn dff
a_decision [timing polarity] early xor
.model xor d_xor(rise_delay=10p fall_delay=10p)

a_out [up dn early] [aup adn aearly] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1)

* charge pump: acquisition on vctl, tracking onto C1
bcp 0 vctl i = v(pfd_en)*{icp}*(v(aup) - v(adn))
btrk 0 vc1 i = v(trk_en)*v(win)*{itrk}*(1 - 2*v(aearly))

* loop filter
r1 vctl vc1 {r1}
xc1 vc1 0 capacitor c={c1}
xc2 vctl 0 capacitor c={c2}
.subckt capacitor a b c=1p
c1 a b {c}
.ends

.ic v(vctl)={vcentre} v(vc1)={vcentre} v(psi)=0.3

.options klu reltol=1e-5 abstol=1e-12 vntol=1e-7
.csparam tstop = {tstop}
.csparam thandover = {thandover}
.csparam tref = {tref}
.csparam ft = {ft}
.control
tran 5p $&tstop 0 20p uic
let err_ppm = 1e6*(v(free) - $&ft)/$&ft
let from = $&tstop - 0.5e-6
meas tran free_err_ppm avg err_ppm from=$&from to=$&tstop
meas tran vctl_handover find v(vctl) at=$&thandover
meas tran vctl_final find v(vctl) at=$&tstop
let before = $&tstop - 40*$&tref
meas tran psi_a find v(psi) at=$&before
meas tran psi_b find v(psi) at=$&tstop
let drift_cycles = psi_b - psi_a
print drift_cycles
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(vctl) v(vc1) v(psi) err_ppm
.endc
.end
