* sampler ramp: vcc from 0 with the bias lines at 0 V, then bias on and a few clocks
.include header.spice
.include cells.spice

.param tramp = 1u
.param tbias = 1.1u
.param tclk = 1.25u
.param tref = {1/150e6}
.param tstop = {tclk + 3*tref}

* The run starts from all nodes at 0 V with vdd up, as at power-on, so it needs no
* operating point. At the slow corner the default reltol stops at the first clock with
* "timestep too small" in a level-shift follower; 1e-4 runs through.
.option klu reltol=1e-4

* ring stand-in with its bases at the supply, as the ring sits with its tail off; a 1 %
* divider on one base gives a static input once the bias is on, so that no latch is left
* balanced on its metastable point
.subckt ring_standin outp outn ibias_ring ibias_buf vcc gnd
XRP vcc outp gnd rppd w=1u l=2.7u
XRN vcc outn gnd rppd w=1u l=2.7u
XRB vcc basep gnd rppd w=1u l=0.5u
XRD vcc basen gnd rppd w=1u l=1.75u
XRG basen gnd gnd rppd w=0.5u l=96u
XQP outn basep tail gnd npn13G2 Nx=4
XQN outp basen tail gnd npn13G2 Nx=4
XMT tail ibias_ring gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=12
XQBP vcc outp bufp gnd npn13G2 Nx=1
XQBN vcc outn bufn gnd npn13G2 Nx=1
XMBP bufp ibias_buf gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2
XMBN bufn ibias_buf gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2
.ends

* supplies and bias lines, currents zero until tbias
VCC vcc 0 pwl(0 0 {tramp} {vcc})
VDD vdd 0 {vdd}
IRING vcc ibias_ring pwl(0 0 {tbias} 0 {tbias + 50n} 50u)
XDR ibias_ring ibias_ring 0 0 sg13_hv_nmos w=5u l=1u ng=1
IBUF vcc ibias_buf pwl(0 0 {tbias} 0 {tbias + 50n} 50u)
XDB ibias_buf ibias_buf 0 0 sg13_hv_nmos w=5u l=1u ng=1
ISMP vcc ibias_smp pwl(0 0 {tbias} 0 {tbias + 50n} 50u)
XDS ibias_smp ibias_smp 0 0 sg13_hv_nmos w=5u l=1u ng=1

XR0 s0p s0n ibias_ring ibias_buf vcc 0 ring_standin
XR2 s2p s2n ibias_ring ibias_buf vcc 0 ring_standin

* samp_clk low until tclk, then 75 ps pulses through two inverters
VCLK clk_src 0 pulse(0 {vdd} {tclk} 30p 30p 75p {tref})
XC1 clk_mid clk_src vdd 0 sg13g2_inv_2
XC2 samp_clk clk_mid vdd 0 sg13g2_inv_2

XSMP s0p s0n s2p s2n samp_clk vdd early late early_level polarity ibias_smp vcc vdd 0 sampler

* charge pump and logic stand-in loads
XLE early_load early vdd 0 sg13g2_inv_1
XLL late_load late vdd 0 sg13g2_inv_1
XLP polarity_load polarity vdd 0 sg13g2_inv_1
XLD level_load early_level vdd 0 sg13g2_inv_1

.csparam tstop = {tstop}
.csparam tramp = {tramp}

.control
tran 10p $&tstop 0 100p uic
let vce_in = v(xsmp.an) - v(xsmp.xma.ein)
meas tran vce_input_max max vce_in
let vce_tap = v(vcc) - v(xsmp.ftp)
meas tran vce_tap_max max vce_tap
let vbe_tap = v(s0p) - v(xsmp.ftp)
meas tran vbe_tap_max max vbe_tap
* drains of the lv clock switches under the masters' tails
meas tran track_switch_max max v(xsmp.xma.track_tail)
meas tran hold_switch_max max v(xsmp.xma.hold_tail)
meas tran polar_track_switch_max max v(xsmp.xmb.track_tail)
meas tran polar_hold_switch_max max v(xsmp.xmb.hold_tail)
meas tran early_max max v(early)
meas tran late_max max v(late)
meas tran vcc_end find v(vcc) at=$&tstop
.endc
.end
