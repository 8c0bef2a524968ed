* div34 bench: kit-inverter clock, two flip-flop clock loads

.include header.spice
.include cells.spice

.param fclk = 600e6
.param sel = 1
.param period = {1/fclk}
.param edge = 50p
.param cycles = 48
.csparam tstep = {period/50}
.csparam tstop = {4n + cycles*period}
.csparam period = {period}
.csparam half = {vdd/2}
.csparam supply = {vdd}

* supplies
Vdd vdd 0 {vdd}
Vdiv vdd vdd_div 0

* clock through two kit inverters
Vclock clock_source 0 PULSE(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Xinv1 clock_mid clock_source vdd 0 sg13g2_inv_2
Xinv2 clk clock_mid vdd 0 sg13g2_inv_2

* controls, reset released at 3 ns
Vsel sel34 0 {sel*vdd}
Vrst rst_n 0 PWL(0 0 3n 0 3.1n {vdd})

Xdut clk sel34 rst_n div_clk vdd_div 0 div34

* load: two flip-flop clock pins
Xload1 load1_q load1_qn div_clk load1_qn vdd vdd 0 sg13g2_dfrbp_1
Xload2 load2_q load2_qn div_clk load1_q vdd vdd 0 sg13g2_dfrbp_1

.option klu
.control
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata div34_wave.txt v(clk) v(div_clk) v(xdut.q1) v(xdut.q2) v(rst_n)

meas tran reset_level max v(div_clk) from=2n to=3n
meas tran out_a when v(div_clk)=$&half rise=2
meas tran out_b when v(div_clk)=$&half rise=8
meas tran out_fall when v(div_clk)=$&half fall=1 td=$&out_a
let ratio = (out_b - out_a) / 6 / $&period
let duty_pct = (out_fall - out_a) / (out_b - out_a) * 6 * 100
print ratio duty_pct

let window = out_a - $&period
meas tran clk_edge when v(clk)=$&half rise=1 td=$&window
let delay_ps = (out_a - clk_edge) * 1e12
print delay_ps

meas tran supply_current avg i(Vdiv) from=$&out_a to=$&out_b
let power_uw = supply_current * $&supply * 1e6
print power_uw
.endc

.end
