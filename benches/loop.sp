* loop: the whole Drynx transistor loop in one session, from a free run through CAL and TRACK
.include header.spice
.include cells.spice
.include top.spice

.param tstop = 500n
.param tstep = 8.33p
.param b4 = 0
.param b3 = 0
.param b2 = 1
.param b1 = 1
.param b0 = 1
.param bpw1 = 0
.param bpw0 = 1
.param dly = 0
.param bsel34 = 1
.param vhold = 0.6

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* Reference: two 50 ohm sources with 100 ps edges, the second one a phase step ahead of
* the first. The driver writes both and swaps them while both are low, which steps the
* reference at the next rising edge without a glitch.
vref refsrc 0 0
vref_step stepsrc 0 0
rref refsrc ref 50
rref_step stepsrc ref 1e12

* logic outputs through 1 kohm; the driver alters the sources of inj_en and trk_en
vhigh high 0 {vdd}
rlogic_en high en 1k
rlogic_rst high rst_n 1k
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
vsel sel34src 0 {bsel34*vdd}
rsel sel34src sel34 1k
vinj injsrc 0 0
rinj injsrc inj_en 1k
vtrk trksrc 0 0
rtrk trksrc trk_en 1k
rpfd 0 pfd_en 1k
rpreset 0 preset 1k
rbuf high buf_en 1k

xdut ref en rst_n band4 band3 band2 band1 band0 pw1 pw0 dly6 dly5 dly4 dly3 dly2 dly1 dly0 sel34
+ inj_en trk_en pfd_en preset buf_en
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div_clk ref_clk clk75 early late early_level polarity vctl
+ vcc vdd 0 drynx

* ADC clock inputs, 30 fF each, and 20 fF of estimated wire
cph0 ph0 0 50f
cph1 ph1 0 50f
cph2 ph2 0 50f
cph3 ph3 0 50f
cph4 ph4 0 50f
cph5 ph5 0 50f
cph6 ph6 0 50f
cph7 ph7 0 50f

* logic inputs: the clock pins of the logic's flip-flops
cclk_ref_clk ref_clk 0 2.796f $ CLK of sg13g2_dfrbp_1, 0.00279631 pF in the kit Liberty, typical corner
cclk_clk75 clk75 0 2.796f $ as cclk_ref_clk
cclk_div_clk div_clk 0 2.796f $ as cclk_ref_clk
cearly early 0 5f
clate late 0 5f
cearly_level early_level 0 5f
cpol polarity 0 5f

* Hold of vctl and vc1 for the free run, CAL and the rest search, as ACQ leaves them.
* The driver moves it and releases it into TRACK by raising both resistors.
vhold hold 0 {vhold}
rhold hold vctl 1
vhold_c1 hold_c1 0 {vhold}
rhold_c1 hold_c1 xdut.vc1 1

* Without noopiter the whole chip's operating point fails in gmin and source
* stepping; with it, the operating point converges at every corner.
.option noopiter klu
.save v(xdut.s0p) v(xdut.s0n) v(xdut.s2p) v(xdut.s2n) v(xdut.inj_p) v(xdut.samp_clk) v(vctl) v(xdut.vc1)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(vcc) v(vdd) i(vvcc) i(vvdd)
+ v(early) v(late) v(early_level) v(polarity)
.end
