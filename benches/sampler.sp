* sampler bench: ring stand-in, drifting input phase, one decision a reference cycle
.include header.spice
.include cells.spice

* sweep: the ring crossing comes step ps earlier each reference cycle, starting offset ps
* after the first edge; state 1 shifts the ring by half a period (the second lock state),
* align 1 puts s2 in phase with s0 so that the polarity latch sees a crossing too
.param state = 0
.param align = 0
.param offset = -20
.param step = 1
.param cycles = 44
.param quiet = 2
.param tmax = 2
* time kept after the last sampling edge; a whole reference cycle when zero
.param keep = 0
* samp_clk's width, ps
.param clock_width = 175

.param tref = {1/150e6}
* The operating point can leave the clock latch set; its reset takes up to about 1.9 ns
* at slow, so the first sampling edge comes after it.
.param tclk = 3n
.param fring = {16/(tref - step*1e-12)}
.param tcross = {tclk + offset*1e-12}
.param phase0 = {-360*fring*tcross + 180*state}
.param phase2 = {phase0 - 90*(1 - align)}
.param drive = 0.05
.param tstop = {tclk + (cycles - 1)*tref + (keep > 0 ? keep*1e-9 : tref)}

* ring stand-in: one CML stage per sampled node pair, with a phbuf tap
.subckt ring_standin inp inn outp outn ibias_ring ibias_buf vcc gnd
XRP vcc outp gnd rppd w=1u l=2.7u
XRN vcc outn gnd rppd w=1u l=2.7u
XQP outn inp tail gnd npn13G2 Nx=4
XQN outp inn tail gnd npn13G2 Nx=4
XMT tail ibias_ring gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=12
XQBP vcc outp bufp gnd npn13G2 Nx=1
XQBN vcc outn bufn gnd npn13G2 Nx=1
XMBP bufp ibias_buf gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2
XMBN bufn ibias_buf gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2
.ends

* The direct operating-point iteration of this deck ends in NaN (VBIC self-heating);
* gmin stepping from the start converges at tt and fast but not at slow.
.option noopiter

* supplies and bias lines
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VCCS vcc vcc_smp 0
VDDS vdd vdd_smp 0
IRING vcc ibias_ring 50u
XDR ibias_ring ibias_ring 0 0 sg13_hv_nmos w=5u l=1u ng=1
IBUF vcc ibias_buf 50u
XDB ibias_buf ibias_buf 0 0 sg13_hv_nmos w=5u l=1u ng=1
ISMP vcc ibias_smp 50u
XDS ibias_smp ibias_smp 0 0 sg13_hv_nmos w=5u l=1u ng=1

* ring drive, 100 ohm source
V0P g0p 0 sin({vcc - 0.3} {drive} {fring} 0 0 {phase0})
V0N g0n 0 sin({vcc - 0.3} {drive} {fring} 0 0 {phase0 + 180})
V2P g2p 0 sin({vcc - 0.3} {drive} {fring} 0 0 {phase2})
V2N g2n 0 sin({vcc - 0.3} {drive} {fring} 0 0 {phase2 + 180})
R0P g0p b0p 100
R0N g0n b0n 100
R2P g2p b2p 100
R2N g2n b2n 100
XR0 b0p b0n s0p s0n ibias_ring ibias_buf vcc 0 ring_standin
XR2 b2p b2n s2p s2n ibias_ring ibias_buf vcc 0 ring_standin

* samp_clk: a pulse as wide as the refbuf's (about 175 ps at tt), through copies of its last
* two stages and its route
VCLK clk_src 0 pulse(0 {vdd} {tclk - 20p} 30p 30p {clock_width*1e-12} {tref})
XC1N clk_mid clk_src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XC1P clk_mid clk_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XC2N samp_clk clk_mid 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1
XC2P samp_clk clk_mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
CWCLK samp_clk 0 16f

* trk_en low for the first cycles
VTRK trk_src 0 pwl(0 0 {tclk + (quiet - 0.5)*tref} 0 {tclk + (quiet - 0.5)*tref + 100p} {vdd})
XTRK trk_en trk_src vdd 0 sg13g2_buf_1

XSMP s0p s0n s2p s2n samp_clk trk_en early late early_level polarity ibias_smp vcc_smp vdd_smp 0 sampler

* charge pump and logic stand-in loads
XLE early_load early vdd 0 sg13g2_inv_1
XLL late_load late vdd 0 sg13g2_inv_1
XLP polarity_load polarity vdd 0 sg13g2_inv_1
XLD level_load early_level vdd 0 sg13g2_inv_1

.param tfrom = {tclk + tref}
.param tto = {tclk + (cycles - 1)*tref}
.csparam tstop = {tstop}
.csparam tstep = {tmax*1e-12}
.csparam tfrom = {tfrom}
.csparam tto = {tto}

.control
tran 1p $&tstop 0 $&tstep
meas tran i_vcc avg i(VCCS) from=$&tfrom to=$&tto
meas tran i_vdd avg i(VDDS) from=$&tfrom to=$&tto
let ds0 = v(s0p) - v(s0n)
let ds2 = v(s2p) - v(s2n)
let clk = v(samp_clk)
let early_v = v(early)
let late_v = v(late)
let polarity_v = v(polarity)
let a_v = v(xsmp.a)
let b_v = v(xsmp.b)
let ap_v = v(xsmp.ap) - v(xsmp.an)
let aq_v = v(xsmp.aqp) - v(xsmp.aqn)
let window_v = v(xsmp.window_n)
let bp_v = v(xsmp.bp) - v(xsmp.bn)
let hold_v = v(xsmp.clock)
let slave_v = v(xsmp.slave_track)
set wr_singlescale
set wr_vecnames
wrdata waves.txt ds0 ds2 clk early_v late_v polarity_v a_v b_v ap_v aq_v window_v bp_v hold_v slave_v
.endc
.end
