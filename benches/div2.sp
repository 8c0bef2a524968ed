* div2 bench: ring stand-in, div2 #1 and #2, phbuf stand-in

.include header.spice
.include cells.spice

.param fin = 2.4e9
.param cycles = 32
.param period = {1/fin}
.param edge = {0.2*period}

* The step is held at 5 ps at low input frequencies too: with longer steps the
* HBT model stops the transient at the latch edges (timestep too small).
.csparam tstep = {min(period/50, 5p)}
.csparam tstop = {cycles*period}
.csparam tstart = {8*period}
.csparam supply = {vcc}

* supplies
Vcc vcc 0 {vcc}
Vdiv1 vcc vcc_div1 0
Vdiv2 vcc vcc_div2 0

* bias lines, one unit diode each
Iring vcc ibias_ring 50u
XMring ibias_ring ibias_ring 0 0 sg13_hv_nmos w=5u l=1u ng=1
Idiv vcc ibias_div 50u
XMdiv ibias_div ibias_div 0 0 sg13_hv_nmos w=5u l=1u ng=1
Ibuf vcc ibias_buf 50u
XMbuf ibias_buf ibias_buf 0 0 sg13_hv_nmos w=5u l=1u ng=1

* ring stand-in: one CML stage with rppd loads, driven with ring levels
Vbasep basep 0 PULSE({vcc-0.45} {vcc} 0 {edge} {edge} {period/2-edge} {period})
Vbasen basen 0 PULSE({vcc} {vcc-0.45} 0 {edge} {edge} {period/2-edge} {period})
XQringp s2n basep ring_tail 0 npn13G2 Nx=1
XQringn s2p basen ring_tail 0 npn13G2 Nx=1
XRringp vcc s2p 0 rppd w=1u l=1.5u
XRringn vcc s2n 0 rppd w=1u l=1.5u
XMringtail ring_tail ibias_ring 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=20

* the ring node's other tap load (sampler input followers)
XQtapp vcc s2p tapp 0 npn13G2 Nx=1
XQtapn vcc s2n tapn 0 npn13G2 Nx=1
XMtapp tapp ibias_div 0 0 sg13_hv_nmos w=5u l=1u ng=1
XMtapn tapn ibias_div 0 0 sg13_hv_nmos w=5u l=1u ng=1

* dividers
Xdiv1 s2p s2n div1p div1n ibias_div vcc_div1 0 div2
Xdiv2 div1p div1n div2p div2n ibias_div vcc_div2 0 div2

* phbuf stand-in: input followers on two-unit tails
XQbufp vcc div2p bufp 0 npn13G2 Nx=1
XQbufn vcc div2n bufn 0 npn13G2 Nx=1
XMbufp bufp ibias_buf 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=2
XMbufn bufn ibias_buf 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=2

.control
tran $&tstep $&tstop 0 $&tstep
let input = v(s2p) - v(s2n)
let out1 = v(div1p) - v(div1n)
let out2 = v(div2p) - v(div2n)
let clock1 = v(xdiv1.clkp) - v(xdiv1.clkn)
set wr_singlescale
set wr_vecnames
wrdata div2_wave.txt input out1 out2 clock1 v(div1p) v(div2p) v(xdiv1.clkp)

meas tran in_a when input=0 rise=1 td=$&tstart
meas tran in_b when input=0 rise=17 td=$&tstart
meas tran out1_a when out1=0 rise=1 td=$&tstart
meas tran out1_b when out1=0 rise=9 td=$&tstart
meas tran out2_a when out2=0 rise=1 td=$&tstart
meas tran out2_b when out2=0 rise=5 td=$&tstart
let ratio1 = (out1_b - out1_a) / (in_b - in_a) * 2
let ratio2 = (out2_b - out2_a) / (in_b - in_a) * 4
let fin_ghz = 16 / (in_b - in_a) / 1e9
print fin_ghz ratio1 ratio2

meas tran div1_high max v(div1p) from=$&tstart to=$&tstop
meas tran div1_low min v(div1p) from=$&tstart to=$&tstop
meas tran div2_high max v(div2p) from=$&tstart to=$&tstop
meas tran div2_low min v(div2p) from=$&tstart to=$&tstop
meas tran clock1_swing pp clock1 from=$&tstart to=$&tstop
meas tran div1_current avg i(Vdiv1) from=$&tstart to=$&tstop
meas tran div2_current avg i(Vdiv2) from=$&tstart to=$&tstop
let div1_power_mw = div1_current * $&supply * 1e3
let div2_power_mw = div2_current * $&supply * 1e3
print div1_power_mw div2_power_mw
.endc

.end
