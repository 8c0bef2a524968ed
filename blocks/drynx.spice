* drynx: injection-locked ring clock multiplier, analog top level

.subckt drynx ref en rst_n band4 band3 band2 band1 band0 pw1 pw0 dly6 dly5 dly4 dly3 dly2 dly1 dly0 sel34
+ inj_en trk_en pfd_en preset buf_en
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_clk ref_clk clk75 early late early_level polarity vctl
+ vcc vdd gnd

* bias
xbias en ibias_ring ibias_div ibias_buf ibias_smp icp_ref vmid vcc vdd gnd bias

* reference and injection pulse
xrefbuf ref inj_en pw1 pw0 dly6 dly5 dly4 dly3 dly2 dly1 dly0 ref_clk clk75 inj_p inj_n samp_clk vdd gnd refbuf

* ring
xring inj_p inj_n band4 band3 band2 band1 band0 vctl ibias_ring
+ s0p s1p s2p s3p s0n s1n s2n s3n vcc vdd gnd ring

* phase buffers, phase k+4 inverted from phase k
xph0 s0p s0n buf_en ph0 ibias_buf vcc vdd gnd phbuf
xph1 s1p s1n buf_en ph1 ibias_buf vcc vdd gnd phbuf
xph2 s2p s2n buf_en ph2 ibias_buf vcc vdd gnd phbuf
xph3 s3p s3n buf_en ph3 ibias_buf vcc vdd gnd phbuf
xph4 s0n s0p buf_en ph4 ibias_buf vcc vdd gnd phbuf
xph5 s1n s1p buf_en ph5 ibias_buf vcc vdd gnd phbuf
xph6 s2n s2p buf_en ph6 ibias_buf vcc vdd gnd phbuf
xph7 s3n s3p buf_en ph7 ibias_buf vcc vdd gnd phbuf

* feedback divider: /2 /2 in CML, then /3 or /4 in CMOS
xdiv1 s2p s2n d1p d1n ibias_div vcc gnd div2
xdiv2 d1p d1n d2p d2n ibias_div vcc gnd div2
xdivbuf d2p d2n vdd d2 ibias_buf vcc vdd gnd phbuf
xdiv34 d2 sel34 rst_n div_clk vdd gnd div34

* acquisition and tracking
xpfd ref_clk div_clk pfd_en up dn vdd gnd pfd
* The injection puts the stable zero near s0's own crossing, so the timed crossing is
* s3's, 45 degrees before it and before the pulse can reach s3; s1, 90 degrees from s3,
* gives the polarity. s1 enters inverted so that the polarity input lags the timed one
* by 90 degrees, as in the sampler bench, and an early ring gives early = 1 in both
* lock states.
xsampler s3p s3n s1n s1p samp_clk trk_en early late early_level polarity ibias_smp vcc vdd gnd sampler
xcp up dn late early pfd_en trk_en preset vmid vctl vc1 icp_ref vdd gnd cp
xlpf vctl vc1 gnd lpf

* estimated wire, 0.2 fF/um of route
* Every ring node carries two 15 um tap routes and two 10 um phase buffer routes.
* The sampler's polarity and timing latches sit on s1 and s3 and the divider on s2;
* the dummies of s0 (both), s1, s2 and s3 get copies of the routes they lack, so the
* four stages stay equally loaded.
cw_s0p s0p gnd 10f $ sampler and divider dummy copies, ph0 and ph4 routes
cw_s0n s0n gnd 10f $ as cw_s0p
cw_s1p s1p gnd 10f $ polarity tap, divider dummy copy, ph1 and ph5 routes
cw_s1n s1n gnd 10f $ as cw_s1p
cw_s2p s2p gnd 10f $ divider tap, sampler dummy copy, ph2 and ph6 routes
cw_s2n s2n gnd 10f $ as cw_s2p
cw_s3p s3p gnd 10f $ timing tap, divider dummy copy, ph3 and ph7 routes
cw_s3n s3n gnd 10f $ as cw_s3p
cw_inj_p inj_p gnd 12f $ 60 um, refbuf to the tail of s0
cw_inj_n inj_n gnd 12f $ 60 um, as inj_p
cw_samp_clk samp_clk gnd 16f $ 80 um, refbuf to sampler
cw_d1p d1p gnd 6f $ 30 um, divider to divider
cw_d1n d1n gnd 6f $ 30 um
cw_d2p d2p gnd 6f $ 30 um, divider to its phase buffer
cw_d2n d2n gnd 6f $ 30 um
cw_d2 d2 gnd 4f $ 20 um, phase buffer to div34
cw_div_clk div_clk gnd 8f $ 40 um, div34 to pfd
cw_ref_clk ref_clk gnd 12f $ 60 um, refbuf to pfd
cw_up up gnd 6f $ 30 um, pfd to cp
cw_dn dn gnd 6f $ 30 um
cw_early early gnd 8f $ 40 um, sampler to cp
cw_late late gnd 8f $ 40 um
cw_early_level early_level gnd 12f $ 60 um, sampler to the logic
cw_polarity polarity gnd 12f $ 60 um, sampler to the logic
cw_vctl vctl gnd 16f $ 80 um, cp and lpf to the V-to-I
cw_vc1 vc1 gnd 8f $ 40 um, cp to lpf
cw_ibias_ring ibias_ring gnd 20f $ 100 um, bias to ring
cw_ibias_div ibias_div gnd 20f $ 100 um, bias to dividers
cw_ibias_buf ibias_buf gnd 30f $ 150 um, bias to the nine phase buffers
cw_ibias_smp ibias_smp gnd 16f $ 80 um, bias to sampler
cw_icp_ref icp_ref gnd 16f $ 80 um, bias to cp
cw_vmid vmid gnd 16f $ 80 um, bias to cp

.ends drynx
