* div2 ramp bench: vcc ramp with the bias off, then bias on with a static input

.include header.spice
.include cells.spice

.param ramp = 1u

* supplies: vcc ramps up with the bias off, bias comes on, bias off, vcc ramps down
Vcc vcc 0 PWL(0 0 {ramp} {vcc} 3u {vcc} {3u+ramp} 0)
Vdiv1 vcc vcc_div1 0

* bias lines, one unit diode each, current off until 1.2 us and after 2.6 us
Iring vcc ibias_ring PWL(0 0 1.2u 0 1.3u 50u 2.5u 50u 2.6u 0)
XMring ibias_ring ibias_ring 0 0 sg13_hv_nmos w=5u l=1u ng=1
Idiv vcc ibias_div PWL(0 0 1.2u 0 1.3u 50u 2.5u 50u 2.6u 0)
XMdiv ibias_div ibias_div 0 0 sg13_hv_nmos w=5u l=1u ng=1
Ibuf vcc ibias_buf PWL(0 0 1.2u 0 1.3u 50u 2.5u 50u 2.6u 0)
XMbuf ibias_buf ibias_buf 0 0 sg13_hv_nmos w=5u l=1u ng=1

* ring stand-in at rest: both bases at vcc while off, one side 0.45 V low while biased
Vbasep vcc basep 0
Vbasen vcc basen PWL(0 0 1.2u 0 1.3u 0.45 2.5u 0.45 2.6u 0)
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
Xdiv2 div1p div1n div2p div2n ibias_div vcc 0 div2

* phbuf stand-in: input followers on two-unit tails
XQbufp vcc div2p bufp 0 npn13G2 Nx=1
XQbufn vcc div2n bufn 0 npn13G2 Nx=1
XMbufp bufp ibias_buf 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=2
XMbufn bufn ibias_buf 0 0 sg13_hv_nmos w=5u l=1u ng=1 m=2

.option klu
.control
tran 0.5n 4.2u 0 1n

* worst terminal voltages of div2 #1, whole run
let vce_follower = vcc - v(xdiv1.clkp)
let vce_clocked = v(xdiv1.xlmaster.data) - v(xdiv1.xlmaster.tail)
let vce_held = v(xdiv1.xlmaster.latch) - v(xdiv1.xlmaster.tail)
let vbe_clocked = v(xdiv1.clkp) - v(xdiv1.xlmaster.tail)
let vce_data = v(xdiv1.masterp) - v(xdiv1.xlmaster.data)
let vce_slave_clocked = v(xdiv1.xlslave.data) - v(xdiv1.xlslave.tail)
let vce_slave_held = v(xdiv1.xlslave.latch) - v(xdiv1.xlslave.tail)
set wr_singlescale
set wr_vecnames
wrdata div2_ramp_wave.txt vcc v(xdiv1.clkp) v(xdiv1.xlmaster.data) v(xdiv1.xlmaster.latch) v(xdiv1.xlmaster.tail) v(div1p) v(div1n) vce_clocked vce_held vce_slave_clocked vce_slave_held

meas tran vce_follower_max max vce_follower
meas tran vce_clocked_max max vce_clocked
meas tran vce_held_max max vce_held
meas tran vce_slave_clocked_max max vce_slave_clocked
meas tran vce_slave_held_max max vce_slave_held
meas tran vbe_clocked_max max vbe_clocked
meas tran vbe_clocked_min min vbe_clocked
meas tran vce_data_max max vce_data
meas tran vce_data_min min vce_data
meas tran tail_max max v(xdiv1.xlmaster.tail)

* currents while off and while biased
meas tran off_current avg i(Vdiv1) from=0.8u to=1.0u
meas tran on_current avg i(Vdiv1) from=2.0u to=2.4u
let off_current_ua = off_current * 1e6
let on_current_ma = on_current * 1e3
print off_current_ua on_current_ma

* static outputs while biased
let out1 = v(div1p) - v(div1n)
let out2 = v(div2p) - v(div2n)
meas tran static_out1 avg out1 from=2.0u to=2.4u
meas tran static_out2 avg out2 from=2.0u to=2.4u

.endc

.end
