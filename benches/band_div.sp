* band_div: the ring at one band code and vctl driving both div2, the divider's phbuf and div34
.include header.spice
.include cells.spice

.param band = 0
.param vctl = 0.9
.param start = 0.5n
.param stop = 2n
.param sel34 = 1
.param step = 6p
.param bit4 = {floor(band/16)}
.param bit3 = {floor(band/8)-2*floor(band/16)}
.param bit2 = {floor(band/4)-2*floor(band/8)}
.param bit1 = {floor(band/2)-2*floor(band/4)}
.param bit0 = {band-2*floor(band/2)}

* supplies, the ring on its own sources
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccring vccring 0 {vcc}
vddring vddring 0 {vdd}

* bias cell, enabled
ven en 0 {vdd}
xbias en ibias_ring ibias_div ibias_buf ibias_smp icp_ref vmid vcc vdd 0 bias

* control inputs
vctl vctl 0 {vctl}
vb4 band4 0 {bit4*vdd}
vb3 band3 0 {bit3*vdd}
vb2 band2 0 {bit2*vdd}
vb1 band1 0 {bit1*vdd}
vb0 band0 0 {bit0*vdd}

* refbuf with injection off, as in the band search; reference held through 50 ohm
vref refsrc 0 0
rref refsrc ref 50
xrefbuf ref 0 0 0 0 0 0 0 0 0 0 ref_clk clk75 inj_p inj_n samp_clk vdd 0 refbuf

xring inj_p inj_n band4 band3 band2 band1 band0 vctl ibias_ring s0p s1p s2p s3p s0n s1n s2n s3n vccring vddring 0 ring

* estimated wire as in the top level: two tap routes and two phase buffer routes a
* ring node, and the injection lines from the refbuf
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

* phase buffer input stages: follower, two-unit tail and the coupling capacitor
* into an estimated 25 fF of inverter input, Miller part included
xph0 s0p s0n ibias_buf vcc 0 bench_buffer_input
xph1 s1p s1n ibias_buf vcc 0 bench_buffer_input
xph2 s2p s2n ibias_buf vcc 0 bench_buffer_input
xph3 s3p s3n ibias_buf vcc 0 bench_buffer_input
xph4 s0n s0p ibias_buf vcc 0 bench_buffer_input
xph5 s1n s1p ibias_buf vcc 0 bench_buffer_input
xph6 s2n s2p ibias_buf vcc 0 bench_buffer_input
xph7 s3n s3p ibias_buf vcc 0 bench_buffer_input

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

* sampler input stages
xts1 s1p s1n ibias_smp vcc 0 ring_tap side=3.3u
xts3 s3p s3n ibias_smp vcc 0 ring_tap side=3.3u

* feedback divider as in the chip, div_clk into a flip-flop clock pin (the pfd's)
vsel sel34 0 {sel34*vdd}
vrst rst_n 0 {vdd}
xdiv1 s2p s2n d1p d1n ibias_div vcc 0 div2
xdiv2 d1p d1n d2p d2n ibias_div vcc 0 div2
xdivbuf d2p d2n vdd d2 ibias_buf vcc vdd 0 phbuf
xdiv34 d2 sel34 rst_n div_clk vdd 0 div34
cclk_div_clk div_clk 0 2.796f $ CLK of sg13g2_dfrbp_1, 0.00279631 pF in the kit Liberty, typical corner
cw_d1p d1p 0 6f
cw_d1n d1n 0 6f
cw_d2p d2p 0 6f
cw_d2n d2n 0 6f
cw_d2 d2 0 4f
cw_div_clk div_clk 0 8f


* start-up kick
ikick s2p 0 pulse(0 300u 20p 20p 20p 100p)

.option klu noopiter
.save v(s2p) v(s2n) v(div_clk)
.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata band_div.dat v(s2p) v(s2n) v(div_clk)
quit
.endc
.end
