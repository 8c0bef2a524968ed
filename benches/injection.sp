* injection: the ring pulsed by the refbuf, biased by the bias cell, loaded as in the chip
.include header.spice
.include cells.spice

.param band = 7
.param vctl = 0.6
.param stop = 20n
.param step = 8p
.param injection = 1
.param dly = 63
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
rlogic_en high en 1k
xbias en ibias_ring ibias_div ibias_buf ibias_smp icp_ref vmid vcc vdd 0 bias
xcp_ref cp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1
vcp_ref cp_ref 0 0.6

* logic outputs: band, pw and inj_en through 1 kohm
vb4 b4 0 {bit4*vdd}
vb3 b3 0 {bit3*vdd}
vb2 b2 0 {bit2*vdd}
vb1 b1 0 {bit1*vdd}
vb0 b0 0 {bit0*vdd}
rb4 b4 band4 1k
rb3 b3 band3 1k
rb2 b2 band2 1k
rb1 b1 band1 1k
rb0 b0 band0 1k
* pw sources, written by the driver: a code held, or steps between reference edges
.include pw.spice
rpw1 pw1src pw1 1k
rpw0 pw0src pw0 1k
vd6 dlyb6 0 {floor(dly/64)*vdd}
vd5 dlyb5 0 {(floor(dly/32)-2*floor(dly/64))*vdd}
vd4 dlyb4 0 {(floor(dly/16)-2*floor(dly/32))*vdd}
vd3 dlyb3 0 {(floor(dly/8)-2*floor(dly/16))*vdd}
vd2 dlyb2 0 {(floor(dly/4)-2*floor(dly/8))*vdd}
vd1 dlyb1 0 {(floor(dly/2)-2*floor(dly/4))*vdd}
vd0 dlyb0 0 {(dly-2*floor(dly/2))*vdd}
rd6 dlyb6 dly6 1k
rd5 dlyb5 dly5 1k
rd4 dlyb4 dly4 1k
rd3 dlyb3 dly3 1k
rd2 dlyb2 dly2 1k
rd1 dlyb1 dly1 1k
rd0 dlyb0 dly0 1k
vinj injsrc 0 {injection*vdd}
rinj injsrc inj_en 1k
vc vctl 0 {vctl}

* refbuf
* The driver may replace this group, down to its closing label, by the refbuf's output
* recorded at this corner and replayed through its output resistance.
.include reference.spice
rref refsrc ref 50
xrefbuf ref inj_en pw1 pw0 dly6 dly5 dly4 dly3 dly2 dly1 dly0 ref_clk clk75 inj_p inj_n samp_clk vdd 0 refbuf
* clock pins of the logic's flip-flops
cclk_ref_clk ref_clk 0 2.796f $ CLK of sg13g2_dfrbp_1, 0.00279631 pF in the kit Liberty, typical corner
cclk_clk75 clk75 0 2.796f $ as cclk_ref_clk
xsamp_clk 0 samp_clk 0 0 sg13_lv_nmos w=6u l=0.13u ng=3
cw_samp_clk samp_clk 0 16f
cw_ref_clk ref_clk 0 12f
* end of refbuf

xring inj_p inj_n band4 band3 band2 band1 band0 vctl ibias_ring s0p s1p s2p s3p s0n s1n s2n s3n vcc vdd 0 ring

* estimated wire as in the top level: two tap routes and two phase buffer routes a
* ring node, and the lines from the refbuf
cw_s0p s0p 0 10f
cw_s0n s0n 0 10f
cw_s1p s1p 0 10f
cw_s1n s1n 0 10f
cw_s2p s2p 0 10f
cw_s2n s2n 0 10f
cw_s3p s3p 0 10f
cw_s3n s3n 0 10f
cw_inj_p inj_p 0 12f
cw_inj_n inj_n 0 12f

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

* sampler and divider input stages
xts1 s1p s1n ibias_smp vcc 0 ring_tap side=3.3u
xts3 s3p s3n ibias_smp vcc 0 ring_tap side=3.3u
xtd2 s2p s2n ibias_div vcc 0 ring_tap side=2.1u


* start-up kick at a fixed instant, so that runs with the same start share one phase
ikick s2p 0 pulse(0 300u 20p 20p 20p 100p)

.option klu noopiter
.save v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(inj_p)
.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
let s0 = v(s0p) - v(s0n)
let s1 = v(s1p) - v(s1n)
let s2 = v(s2p) - v(s2n)
let s3 = v(s3p) - v(s3n)
wrdata injection.dat s0 s1 s2 s3 v(inj_p)
quit
.endc
.end
