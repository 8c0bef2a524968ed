* loop_settle: tracking on the behavioural ring and dividers, with refbuf, sampler, cp, lpf, pfd and bias as transistors
.include header.spice
.include cells.spice
* The top is included only for its blocks' subcircuits: the ring's injected stage
* and V-to-I are the refbuf's and vctl's loads here.
.include top.spice

.param tstop = 250n
.param tstep = 8p
.param b4 = 0
.param b3 = 0
.param b2 = 1
.param b1 = 1
.param b0 = 1
.param bpw1 = 0
.param bpw0 = 1
.param dly = 63

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* reference: 50 ohm source, 100 ps edges
vref refsrc 0 0
rref refsrc ref 50

* logic outputs held in TRACK: injection and sampler on, pfd off, preset off
vhigh high 0 {vdd}
rlogic_en high en 1k
vb4 b4 0 {b4*vdd}
vb3 b3 0 {b3*vdd}
vb2 b2 0 {b2*vdd}
vb1 b1 0 {b1*vdd}
vb0 b0 0 {b0*vdd}
rb4 b4 band4 1k
rb3 b3 band3 1k
rb2 b2 band2 1k
rb1 b1 band1 1k
rb0 b0 band0 1k
vpw1 pw1src 0 {bpw1*vdd}
vpw0 pw0src 0 {bpw0*vdd}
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
rinj high inj_en 1k
rtrk high trk_en 1k
rpfd 0 pfd_en 1k
rpreset 0 preset 1k

* transistor blocks, wired as in the top
xbias en ibias_ring ibias_div ibias_buf ibias_smp icp_ref vmid vcc vdd 0 bias
xrefbuf ref inj_en pw1 pw0 dly6 dly5 dly4 dly3 dly2 dly1 dly0 ref_clk clk75 inj_p inj_n samp_clk vdd 0 refbuf
xsampler s3p s3n s1n s1p samp_clk trk_en early late polarity ibias_smp vcc vdd 0 sampler
xpfd ref_clk div_clk pfd_en up dn vdd 0 pfd
xcp up dn late early pfd_en trk_en preset vmid vctl vc1 icp_ref vdd 0 cp
xlpf vctl vc1 0 lpf

* behavioural ring
xmodel inj_p vctl s0p s1p s2p s3p s0n s1n s2n s3n vcc 0 ring_model

* the ring's V-to-I on vctl, and its injected stage on inj_p and inj_n, driven from s3;
* the driver copies both instances from the ring
* INJECTED_STAGE

* behavioural divider: a count of s2's cycles, then a kit buffer
bs2 s2_diff 0 v = v(s2p) - v(s2n)
as2 [s2_diff] [s2_digital] s2_bridge
.model s2_bridge adc_bridge(in_low=-0.02 in_high=0.02)
adivide s2_digital divided divide_n
* DIVIDER_MODEL
adac [divided] [divided_analog] divided_bridge
* DAC_MODEL
xdivbuf div_clk divided_analog vdd 0 sg13g2_buf_1

* logic inputs: the clock pins of the logic's flip-flops
cclk_ref_clk ref_clk 0 2.796f $ CLK of sg13g2_dfrbp_1, 0.00279631 pF in the kit Liberty, typical corner
cclk_clk75 clk75 0 2.796f $ as cclk_ref_clk
cearly_logic early 0 5f
clate_logic late 0 5f
cpol_logic polarity 0 5f

* estimated wire, as in the top
cw_inj_p inj_p 0 12f
cw_inj_n inj_n 0 12f
cw_samp_clk samp_clk 0 16f
cw_div_clk div_clk 0 8f
cw_ref_clk ref_clk 0 12f
cw_up up 0 6f
cw_dn dn 0 6f
cw_early early 0 8f
cw_late late 0 8f
cw_vctl vctl 0 16f
cw_vc1 vc1 0 8f
cw_ibias_ring ibias_ring 0 20f
cw_ibias_smp ibias_smp 0 16f
cw_icp_ref icp_ref 0 16f
cw_vmid vmid 0 16f

* RING_MODEL

* INITIAL

* The operating point needs noopiter (VBIC self-heating). Under KLU its gmin and source
* stepping stop on singular matrices here, so this deck keeps the default solver.
.option noopiter
.save v(s0p) v(s0n) v(s2p) v(s2n) v(inj_p) v(samp_clk) v(vctl) v(vc1) v(early) v(late) v(polarity) v(xmodel.phase) v(xmodel.correction) v(xmodel.inside)
.csparam tstop = {tstop}
.csparam tstep = {tstep}
.control
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata loop_settle.txt v(s0p) v(s0n) v(s2p) v(s2n) v(inj_p) v(samp_clk) v(vctl) v(vc1) v(early) v(late) v(polarity) v(xmodel.phase) v(xmodel.correction) v(xmodel.inside)
quit
.endc
.end
