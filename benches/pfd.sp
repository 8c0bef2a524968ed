* pfd: pulse widths against phase offset, with the pump as load
.include header.spice
.include cells.spice

.param period = 6.667n
.param edge = 100p
.param start = 2n
.csparam supply = {vdd}
.csparam period = {period}
.csparam edge = {edge}
.csparam start = {start}

Vvdd vdd 0 {vdd}
Vpfd vdd_pfd 0 {vdd}
Vlow low 0 0
Vvmid vmid 0 0.6
Vvctl vctl 0 0.6
Vvc1 vc1 0 0.6

* icp_ref line: 10 uA into the bias block's unit diode
Iref vdd icp_ref 10u
XMREF icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1

* clocks and enable: PULSE sources through kit inverters
* The div_clk delay is set for each run, a positive offset has ref_clk leading.
Vref_in ref_in 0 pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
Vdiv_in div_in 0 pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
Ven_in en_in 0 pulse(0 0 0 {edge} {edge} 1u 2u)
XIREF ref_clk ref_in vdd 0 sg13g2_inv_1
XIDIV div_clk div_in vdd 0 sg13g2_inv_1
XIEN pfd_en en_in vdd 0 sg13g2_inv_1

* detector and its pump
XPFD ref_clk div_clk pfd_en up dn vdd_pfd 0 pfd
XCP up dn low low pfd_en low low vmid vctl vc1 icp_ref vdd 0 cp

* both flip-flops start reset, which spares the operating point a gmin search
.nodeset v(xpfd.up_q)=0 v(xpfd.dn_q)=0 v(xpfd.reset_n)=1.2 v(up)=0 v(dn)=0

.control
let half = period / 2 - edge

* widths in the third cycle, one run per offset
let delay = start + (-500e-12)
alter @Vdiv_in[pulse] = [ $&supply 0 $&delay $&edge $&edge $&half $&period ]
tran 5p 24n 0 10p
meas tran up_m500 trig v(up) val=0.6 rise=3 targ v(up) val=0.6 fall=3
meas tran dn_m500 trig v(dn) val=0.6 rise=3 targ v(dn) val=0.6 fall=3
let up_width_m500_ps = up_m500 * 1e12
let dn_width_m500_ps = dn_m500 * 1e12
let difference_m500_ps = up_width_m500_ps - dn_width_m500_ps
print up_width_m500_ps dn_width_m500_ps difference_m500_ps

let delay = start + (-100e-12)
alter @Vdiv_in[pulse] = [ $&supply 0 $&delay $&edge $&edge $&half $&period ]
tran 5p 24n 0 10p
meas tran up_m100 trig v(up) val=0.6 rise=3 targ v(up) val=0.6 fall=3
meas tran dn_m100 trig v(dn) val=0.6 rise=3 targ v(dn) val=0.6 fall=3
let up_width_m100_ps = up_m100 * 1e12
let dn_width_m100_ps = dn_m100 * 1e12
let difference_m100_ps = up_width_m100_ps - dn_width_m100_ps
print up_width_m100_ps dn_width_m100_ps difference_m100_ps

let delay = start + (-20e-12)
alter @Vdiv_in[pulse] = [ $&supply 0 $&delay $&edge $&edge $&half $&period ]
tran 5p 24n 0 10p
meas tran up_m20 trig v(up) val=0.6 rise=3 targ v(up) val=0.6 fall=3
meas tran dn_m20 trig v(dn) val=0.6 rise=3 targ v(dn) val=0.6 fall=3
let up_width_m20_ps = up_m20 * 1e12
let dn_width_m20_ps = dn_m20 * 1e12
let difference_m20_ps = up_width_m20_ps - dn_width_m20_ps
print up_width_m20_ps dn_width_m20_ps difference_m20_ps

let delay = start + (0e-12)
alter @Vdiv_in[pulse] = [ $&supply 0 $&delay $&edge $&edge $&half $&period ]
tran 5p 24n 0 10p
meas tran up_zero trig v(up) val=0.6 rise=3 targ v(up) val=0.6 fall=3
meas tran dn_zero trig v(dn) val=0.6 rise=3 targ v(dn) val=0.6 fall=3
let up_width_zero_ps = up_zero * 1e12
let dn_width_zero_ps = dn_zero * 1e12
let difference_zero_ps = up_width_zero_ps - dn_width_zero_ps
print up_width_zero_ps dn_width_zero_ps difference_zero_ps
meas tran reset_delay trig v(xpfd.dn_q) val=0.6 rise=3 targ v(xpfd.reset_n) val=0.6 fall=3
meas tran supply_pfd avg i(Vpfd) from=15.33n to=22n
let reset_delay_ps = reset_delay * 1e12
let minimum_width_ps = (up_width_zero_ps + dn_width_zero_ps) / 2
let power_uw = -supply_pfd * supply * 1e6
print reset_delay_ps minimum_width_ps power_uw

let delay = start + (20e-12)
alter @Vdiv_in[pulse] = [ $&supply 0 $&delay $&edge $&edge $&half $&period ]
tran 5p 24n 0 10p
meas tran up_p20 trig v(up) val=0.6 rise=3 targ v(up) val=0.6 fall=3
meas tran dn_p20 trig v(dn) val=0.6 rise=3 targ v(dn) val=0.6 fall=3
let up_width_p20_ps = up_p20 * 1e12
let dn_width_p20_ps = dn_p20 * 1e12
let difference_p20_ps = up_width_p20_ps - dn_width_p20_ps
print up_width_p20_ps dn_width_p20_ps difference_p20_ps

let delay = start + (100e-12)
alter @Vdiv_in[pulse] = [ $&supply 0 $&delay $&edge $&edge $&half $&period ]
tran 5p 24n 0 10p
meas tran up_p100 trig v(up) val=0.6 rise=3 targ v(up) val=0.6 fall=3
meas tran dn_p100 trig v(dn) val=0.6 rise=3 targ v(dn) val=0.6 fall=3
let up_width_p100_ps = up_p100 * 1e12
let dn_width_p100_ps = dn_p100 * 1e12
let difference_p100_ps = up_width_p100_ps - dn_width_p100_ps
print up_width_p100_ps dn_width_p100_ps difference_p100_ps

let delay = start + (500e-12)
alter @Vdiv_in[pulse] = [ $&supply 0 $&delay $&edge $&edge $&half $&period ]
tran 5p 24n 0 10p
meas tran up_p500 trig v(up) val=0.6 rise=3 targ v(up) val=0.6 fall=3
meas tran dn_p500 trig v(dn) val=0.6 rise=3 targ v(dn) val=0.6 fall=3
let up_width_p500_ps = up_p500 * 1e12
let dn_width_p500_ps = dn_p500 * 1e12
let difference_p500_ps = up_width_p500_ps - dn_width_p500_ps
print up_width_p500_ps dn_width_p500_ps difference_p500_ps

* pfd_en low until 10 ns holds both outputs low, offset +500 ps
alter @Ven_in[pulse] = [ $&supply 0 10n $&edge $&edge 1u 2u ]
tran 5p 18n 0 10p
meas tran gated_up_max max v(up) from=1n to=9.5n
meas tran gated_dn_max max v(dn) from=1n to=9.5n
meas tran enabled_up trig v(up) val=0.6 rise=1 targ v(up) val=0.6 fall=1
let enabled_up_width_ps = enabled_up * 1e12
print gated_up_max gated_dn_max enabled_up_width_ps
.endc
.end
