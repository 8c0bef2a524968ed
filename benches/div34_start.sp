* div34 start-up bench: every starting state and a vdd ramp, rst_n never asserted

.include header.spice
.include cells.spice

.param fclk = 1e9
.param sel = 0
.param ramp = 0
.param q1start = 1
.param q2start = 1
.param period = {1/fclk}
.param edge = 50p
.csparam tstep = {period/50}
.csparam tstop = {100n*ramp + 40*period}
.csparam settled = {100n*ramp + 8*period}
.csparam period = {period}
.csparam half = {vdd/2}

* supplies, ramped from 0 V over 100 ns when ramp = 1
.if (ramp > 0.5)
Vdd vdd 0 PWL(0 0 100n {vdd})
.else
Vdd vdd 0 {vdd}
.ic v(xdut.q1)={q1start*vdd} v(xdut.q1_slave)={(1-q1start)*vdd}
.ic v(xdut.q2)={q2start*vdd} v(xdut.q2_slave)={(1-q2start)*vdd}
.endif

* clock through two kit inverters
Vclock clock_source 0 PULSE(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
Xinv1 clock_mid clock_source vdd 0 sg13g2_inv_2
Xinv2 clk clock_mid vdd 0 sg13g2_inv_2

Vsel sel34 0 {sel*vdd}
Xdut clk sel34 vdd div_clk vdd 0 div34

* load: two flip-flop clock pins
Xload1 load1_q load1_qn div_clk load1_qn vdd vdd 0 sg13g2_dfrbp_1
Xload2 load2_q load2_qn div_clk load1_q vdd vdd 0 sg13g2_dfrbp_1

.option klu
.control
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata div34_start_wave.txt v(vdd) v(clk) v(div_clk) v(xdut.q1) v(xdut.q2)

meas tran start_q1 find v(xdut.q1) at=0
meas tran start_q2 find v(xdut.q2) at=0
meas tran out_a when v(div_clk)=$&half rise=1 td=$&settled
meas tran out_b when v(div_clk)=$&half rise=7 td=$&settled
let ratio = (out_b - out_a) / 6 / $&period
print ratio
.endc

.end
