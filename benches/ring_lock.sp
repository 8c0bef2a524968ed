* ring_lock: the ring injected by the refbuf at one reference frequency
.include header.spice
.include cells.spice

.param band = 7
.param vctl = 0.6
.param fref = 150e6
.param stop = 200n
.param step = 8p
.param injection = 1
.param bpw1 = 0
.param bpw0 = 1
.param bit4 = {floor(band/16)}
.param bit3 = {floor(band/8)-2*floor(band/16)}
.param bit2 = {floor(band/4)-2*floor(band/8)}
.param bit1 = {floor(band/2)-2*floor(band/4)}
.param bit0 = {band-2*floor(band/2)}

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias lines, one unit each
iring vcc ibias_ring 50u
XMring ibias_ring ibias_ring 0 0 sg13_hv_nmos w=5u l=1u ng=1
ibuf vcc ibias_buf 50u
XMbuf ibias_buf ibias_buf 0 0 sg13_hv_nmos w=5u l=1u ng=1
ismp vcc ibias_smp 50u
XMsmp ibias_smp ibias_smp 0 0 sg13_hv_nmos w=5u l=1u ng=1
idiv vcc ibias_div 50u
XMdiv ibias_div ibias_div 0 0 sg13_hv_nmos w=5u l=1u ng=1

* control inputs, static logic levels
vc vctl 0 {vctl}
vb4 band4 0 {bit4*vdd}
vb3 band3 0 {bit3*vdd}
vb2 band2 0 {bit2*vdd}
vb1 band1 0 {bit1*vdd}
vb0 band0 0 {bit0*vdd}
vpw1 pw1 0 {bpw1*vdd}
vpw0 pw0 0 {bpw0*vdd}
vinj inj_en 0 {injection*vdd}

* reference: 50 ohm source, 100 ps edges
vref refsrc 0 pulse(0 {vdd} 1n 100p 100p {0.5/fref-100p} {1/fref})
rref refsrc ref 50
Xrefbuf ref inj_en pw1 pw0 ref_clk clk75 inj_p inj_n samp_clk vdd 0 refbuf

XR inj_p inj_n band4 band3 band2 band1 band0 vctl ibias_ring s0p s1p s2p s3p s0n s1n s2n s3n vcc vdd 0 ring

* Each phase buffer loads the ring only through its input follower, so the eight
* buffers are their input stages here: follower, two-unit tail and the coupling
* capacitor into an estimated 25 fF of inverter input, Miller part included.
XP0 s0p s0n ibias_buf vcc 0 bench_buffer_input
XP1 s1p s1n ibias_buf vcc 0 bench_buffer_input
XP2 s2p s2n ibias_buf vcc 0 bench_buffer_input
XP3 s3p s3n ibias_buf vcc 0 bench_buffer_input
XP4 s0n s0p ibias_buf vcc 0 bench_buffer_input
XP5 s1n s1p ibias_buf vcc 0 bench_buffer_input
XP6 s2n s2p ibias_buf vcc 0 bench_buffer_input
XP7 s3n s3p ibias_buf vcc 0 bench_buffer_input

.subckt bench_buffer_input inp inn bias vcc gnd
XQp vcc inp ep gnd npn13G2 Nx=1
XQn vcc inn en gnd npn13G2 Nx=1
XMp ep bias gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2
XMn en bias gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2
XCp ep gp cap_cmim w=8u l=8u
XCn en gn cap_cmim w=8u l=8u
Cgp gp gnd 25f
Cgn gn gnd 25f
XRp gp gnd gnd rhigh w=0.5u l=24u
XRn gn gnd gnd rhigh w=0.5u l=24u
.ends bench_buffer_input

* sampler and divider taps
XTs0 s0p s0n ibias_smp vcc 0 bench_tap
XTs2 s2p s2n ibias_smp vcc 0 bench_tap
XTd2 s2p s2n ibias_div vcc 0 bench_tap

.subckt bench_tap inp inn bias vcc gnd
XQp vcc inp ep gnd npn13G2 Nx=1
XQn vcc inn en gnd npn13G2 Nx=1
XMp ep bias gnd gnd sg13_hv_nmos w=5u l=1u ng=1
XMn en bias gnd gnd sg13_hv_nmos w=5u l=1u ng=1
.ends bench_tap

* start-up kick, so that the ring runs before the first pulse
ikick s0p 0 pulse(0 300u 20p 20p 20p 100p)

.option noopiter
.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
let s0 = v(s0p) - v(s0n)
wrdata ring_lock.dat s0 v(inj_p)
quit
.endc
.end
