* loop_tune: free-running ring of the preset band at a few vctl values, as loaded in the chip
.include header.spice
.include cells.spice

.param band = 7
.param stop = 8n
.param step = 8p
.param bit4 = {floor(band/16)}
.param bit3 = {floor(band/8)-2*floor(band/16)}
.param bit2 = {floor(band/4)-2*floor(band/8)}
.param bit1 = {floor(band/2)-2*floor(band/4)}
.param bit0 = {band-2*floor(band/2)}

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias cell, enabled
ven en 0 {vdd}
xbias en ibias_ring ibias_div ibias_buf ibias_smp icp_ref vmid vcc vdd 0 bias

* control inputs
vctl vctl 0 0.6
vb4 band4 0 {bit4*vdd}
vb3 band3 0 {bit3*vdd}
vb2 band2 0 {bit2*vdd}
vb1 band1 0 {bit1*vdd}
vb0 band0 0 {bit0*vdd}

* refbuf with injection off; reference held low through 50 ohm
vref refsrc 0 0
rref refsrc ref 50
xrefbuf ref 0 0 0 0 0 0 0 0 0 0 ref_clk clk75 inj_p inj_n samp_clk vdd 0 refbuf

xring inj_p inj_n band4 band3 band2 band1 band0 vctl ibias_ring s0p s1p s2p s3p s0n s1n s2n s3n vcc vdd 0 ring

* phase buffers with the ADC clock input (30 fF) and wire (20 fF)
xph0 s0p s0n vdd ph0 ibias_buf vcc vdd 0 phbuf
xph1 s1p s1n vdd ph1 ibias_buf vcc vdd 0 phbuf
xph2 s2p s2n vdd ph2 ibias_buf vcc vdd 0 phbuf
xph3 s3p s3n vdd ph3 ibias_buf vcc vdd 0 phbuf
xph4 s0n s0p vdd ph4 ibias_buf vcc vdd 0 phbuf
xph5 s1n s1p vdd ph5 ibias_buf vcc vdd 0 phbuf
xph6 s2n s2p vdd ph6 ibias_buf vcc vdd 0 phbuf
xph7 s3n s3p vdd ph7 ibias_buf vcc vdd 0 phbuf
cph0 ph0 0 50f
cph1 ph1 0 50f
cph2 ph2 0 50f
cph3 ph3 0 50f
cph4 ph4 0 50f
cph5 ph5 0 50f
cph6 ph6 0 50f
cph7 ph7 0 50f

* sampler and divider input stages
xts1 s1p s1n ibias_smp vcc 0 ring_tap side=3.3u
xts3 s3p s3n ibias_smp vcc 0 ring_tap side=3.3u
xtd2 s2p s2n ibias_div vcc 0 ring_tap side=2.1u

* estimated wire, as in the top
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


* start-up kick
ikick s0p 0 pulse(0 300u 20p 20p 20p 100p)

* Without noopiter the operating point ends in a singular matrix in a phase buffer. With
* the buffers' 3.5 kohm common drop, one vctl point at slow failed every gmin and source
* stepping until each node had 1 pS to ground (rshunt), far below any device's conductance.
.option noopiter klu rshunt=1e12
.save v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n)
.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
* TUNE_POINTS
quit
.endc
.end
