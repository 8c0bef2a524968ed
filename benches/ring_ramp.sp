* ring_ramp: vcc ramp with the bias cell off, then the ring running with injection
.include header.spice
.include cells.spice

.param band=21
.param vctl=0.6
.param ramp=1u
.param stop=1.02u

* supplies, vcc ramping with vdd already up
vcc vcc 0 pwl(0 0 {ramp} {vcc})
vdd vdd 0 {vdd}

* bias cell, enable low during the ramp and high in the running check
ven en 0 pwl(0 0 1 0)
xbias en ibias_ring ibias_div ibias_buf ibias_smp icp_ref vmid vcc vdd 0 bias

* control inputs, band bits 4, 2 and 0 on
.param bit4={floor(band/16)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit0={band-2*floor(band/2)}
vc vctl 0 {vctl}
vb4 band4 0 {bit4*vdd}
vb3 band3 0 {bit3*vdd}
vb2 band2 0 {bit2*vdd}
vb1 band1 0 {bit1*vdd}
vb0 band0 0 {bit0*vdd}

* injection idle during the ramp, through the kit inverters
vpulse_p pulse_p 0 pulse({vdd} 0 1 30p 30p 45p 6.667n)
vpulse_n pulse_n 0 pulse(0 {vdd} 1 30p 30p 45p 6.667n)
Rpulse_p pulse_p pulse_p_in 50
Rpulse_n pulse_n pulse_n_in 50
XIp inj_p pulse_p_in vdd 0 sg13g2_inv_4
XIn inj_n pulse_n_in vdd 0 sg13g2_inv_4

XR inj_p inj_n band4 band3 band2 band1 band0 vctl ibias_ring s0p s1p s2p s3p s0n s1n s2n s3n vcc vdd 0 ring

* phase buffers, two per stage, each with the ADC clock input and its wire
XP0 s0p s0n vdd ph0 ibias_buf vcc vdd 0 phbuf
XP1 s1p s1n vdd ph1 ibias_buf vcc vdd 0 phbuf
XP2 s2p s2n vdd ph2 ibias_buf vcc vdd 0 phbuf
XP3 s3p s3n vdd ph3 ibias_buf vcc vdd 0 phbuf
XP4 s0n s0p vdd ph4 ibias_buf vcc vdd 0 phbuf
XP5 s1n s1p vdd ph5 ibias_buf vcc vdd 0 phbuf
XP6 s2n s2p vdd ph6 ibias_buf vcc vdd 0 phbuf
XP7 s3n s3p vdd ph7 ibias_buf vcc vdd 0 phbuf
Cph0 ph0 0 50f
Cph1 ph1 0 50f
Cph2 ph2 0 50f
Cph3 ph3 0 50f
Cph4 ph4 0 50f
Cph5 ph5 0 50f
Cph6 ph6 0 50f
Cph7 ph7 0 50f

* sampler and divider tap stand-ins
XTs1 s1p s1n ibias_smp vcc 0 bench_tap
XTs3 s3p s3n ibias_smp vcc 0 bench_tap
XTd2 s2p s2n ibias_div vcc 0 bench_tap

.subckt bench_tap inp inn bias vcc gnd
XQp vcc inp ep gnd npn13G2 Nx=1
XQn vcc inn en gnd npn13G2 Nx=1
XMp ep bias gnd gnd sg13_hv_nmos w=5u l=1u ng=1
XMn en bias gnd gnd sg13_hv_nmos w=5u l=1u ng=1
.ends bench_tap

.option klu noopiter
.tran 20p {stop} 0 1n

* The running check starts from its own operating point with vcc up, the bias on
* and a pulse every reference cycle, at a step fine enough for the ring. The first
* pulse starts the ring.
.control
set wr_singlescale
set wr_vecnames
run
wrdata ring_ramp.dat all
let supply = v(vcc)[length(v(vcc)) - 1]
let logic = v(vdd)[0]
alter @vcc[pwl] = [ 0 $&supply 1 $&supply ]
alter @ven[pwl] = [ 0 $&logic 1 $&logic ]
alter @vpulse_p[pulse] = [ $&logic 0 1n 30p 30p 45p 6.667n ]
alter @vpulse_n[pulse] = [ 0 $&logic 1n 30p 30p 45p 6.667n ]
tran 8p 16n 0 8p
wrdata ring_running.dat all
quit
.endc
.end
