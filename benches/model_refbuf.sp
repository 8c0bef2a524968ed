* model_refbuf: the idle refbuf into the free-running ring, its output levels and admittance
.include header.spice
.include cells.spice

.param band = 7
.param vctl = 0.6
.param stop = 4n
.param step = 8p
.param probe = 2.4g
.param bit4 = {floor(band/16)}
.param bit3 = {floor(band/8)-2*floor(band/16)}
.param bit2 = {floor(band/4)-2*floor(band/8)}
.param bit1 = {floor(band/2)-2*floor(band/4)}
.param bit0 = {band-2*floor(band/2)}

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias cell, enabled
vhigh high 0 {vdd}
rlogic_en high en 1k $ logic output impedance
xbias en ibias_ring ibias_div ibias_buf ibias_smp icp_ref vmid vcc vdd 0 bias

* logic outputs: band through 1 kohm
vb4 b4 0 {bit4*vdd}
vb3 b3 0 {bit3*vdd}
vb2 b2 0 {bit2*vdd}
vb1 b1 0 {bit1*vdd}
vb0 b0 0 {bit0*vdd}
rb4 b4 band4 1k $ logic output impedance
rb3 b3 band3 1k $ logic output impedance
rb2 b2 band2 1k $ logic output impedance
rb1 b1 band1 1k $ logic output impedance
rb0 b0 band0 1k $ logic output impedance
vc vctl 0 {vctl}

* refbuf with injection off, as in TRACK before inj_en; reference held through 50 ohm
vref refsrc 0 0
rref refsrc ref 50 $ reference source impedance
xrefbuf ref 0 0 0 0 0 0 0 0 0 0 ref_clk clk75 out_p out_n samp_clk vdd 0 refbuf

* ammeters into the ring's load, and the probes of the output admittance
* Each probe puts 1 A of ac into one output in its own ac run and nothing else.
vload_p out_p inj_p 0
vload_n out_n inj_n 0
iprobe_p 0 out_p dc 0 ac 0
iprobe_n 0 out_n dc 0 ac 0

xring inj_p inj_n band4 band3 band2 band1 band0 vctl ibias_ring s0p s1p s2p s3p s0n s1n s2n s3n vcc vdd 0 ring

* estimated wire as in the top level: two tap routes and two phase buffer routes a
* ring node, and the injection lines from the refbuf
cw_s0p s0p 0 10f $ sampler and divider dummy copies, ph0 and ph4 routes
cw_s0n s0n 0 10f $ as cw_s0p
cw_s1p s1p 0 10f $ polarity tap, divider dummy copy, ph1 and ph5 routes
cw_s1n s1n 0 10f $ as cw_s1p
cw_s2p s2p 0 10f $ divider tap, sampler dummy copy, ph2 and ph6 routes
cw_s2n s2n 0 10f $ as cw_s2p
cw_s3p s3p 0 10f $ timing tap, divider dummy copy, ph3 and ph7 routes
cw_s3n s3n 0 10f $ as cw_s3p
cw_inj_p inj_p 0 12f $ 60 um, refbuf to the tail of s0
cw_inj_n inj_n 0 12f $ as cw_inj_p

* Each phase buffer loads the ring only through its input follower, so the eight
* buffers are their input stages here: follower, two-unit tail and the coupling
* capacitor into an estimated 25 fF of inverter input, Miller part included.
xp0 s0p s0n ibias_buf vcc 0 bench_buffer_input
xp1 s1p s1n ibias_buf vcc 0 bench_buffer_input
xp2 s2p s2n ibias_buf vcc 0 bench_buffer_input
xp3 s3p s3n ibias_buf vcc 0 bench_buffer_input
xp4 s0n s0p ibias_buf vcc 0 bench_buffer_input
xp5 s1n s1p ibias_buf vcc 0 bench_buffer_input
xp6 s2n s2p ibias_buf vcc 0 bench_buffer_input
xp7 s3n s3p ibias_buf vcc 0 bench_buffer_input

.subckt bench_buffer_input inp inn bias vcc gnd
XQp vcc inp ep gnd npn13G2 Nx=1 $ the buffer's input follower
XQn vcc inn en gnd npn13G2 Nx=1 $ as XQp
XMp ep bias gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2 $ two bias units, as the buffer's follower tail
XMn en bias gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2 $ as XMp
XCp ep gp cap_cmim w=8u l=8u $ the buffer's coupling capacitor
XCn en gn cap_cmim w=8u l=8u $ as XCp
Cgp gp gnd 25f $ estimated inverter input, Miller part included
Cgn gn gnd 25f $ as Cgp
XRp gp gnd gnd rhigh w=0.5u l=24u $ the buffer's input bias resistor
XRn gn gnd gnd rhigh w=0.5u l=24u $ as XRp
.ends bench_buffer_input

* sampler and divider input stages
xts1 s1p s1n ibias_smp vcc 0 ring_tap side=3.3u
xts3 s3p s3n ibias_smp vcc 0 ring_tap side=3.3u
xtd2 s2p s2n ibias_div vcc 0 ring_tap side=2.1u

* start-up kick at a fixed instant
ikick s2p 0 pulse(0 300u 20p 20p 20p 100p)

.option klu noopiter
.save v(out_p) v(out_n) v(vdd) i(vload_p) i(vload_n)

.csparam probe = {probe}
.csparam step = {step}
.csparam stop = {stop}
.control
set wr_singlescale
set wr_vecnames

* idle levels
op
let level_p_v = v(out_p)
let level_n_v = v(out_n)
let rail_v = v(vdd)
print level_p_v level_n_v rail_v

* admittance probes, one output at a time
alter @iprobe_p[acmag] = 1
ac lin 1 $&probe $&probe
let p_vp_re = real(v(out_p))
let p_vp_im = imag(v(out_p))
let p_vn_re = real(v(out_n))
let p_vn_im = imag(v(out_n))
let p_ip_re = real(1 - i(vload_p))
let p_ip_im = imag(1 - i(vload_p))
let p_in_re = real(-i(vload_n))
let p_in_im = imag(-i(vload_n))
print p_vp_re p_vp_im p_vn_re p_vn_im p_ip_re p_ip_im p_in_re p_in_im
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 1
ac lin 1 $&probe $&probe
let n_vp_re = real(v(out_p))
let n_vp_im = imag(v(out_p))
let n_vn_re = real(v(out_n))
let n_vn_im = imag(v(out_n))
let n_ip_re = real(-i(vload_p))
let n_ip_im = imag(-i(vload_p))
let n_in_re = real(1 - i(vload_n))
let n_in_im = imag(1 - i(vload_n))
print n_vp_re n_vp_im n_vn_re n_vn_im n_ip_re n_ip_im n_in_re n_in_im

* the outputs and the load's currents with the ring running
tran $&step $&stop 0 $&step
wrdata model_refbuf.dat v(out_p) v(out_n) i(vload_p) i(vload_n)
quit
.endc
.end
