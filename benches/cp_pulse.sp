* cp: tracking charge per 1 ns pulse with vc1 held
.include header.spice
.include cells.spice

.param period = 6.667n
.param width = 1n
.param edge = 100p

Vvdd vdd 0 {vdd}
Vvmid vmid_source 0 0.6
Rvmid vmid_source vmid 5k

* icp_ref line: 10 uA into the bias block's unit diode
Iref vdd icp_ref 10u
XMREF icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1

* pulses of 1 ns every reference cycle and static levels, through kit inverters
Vpulse_in pulse_in 0 pulse({vdd} 0 20n {edge} {edge} {width} {period})
Vhigh_in high_in 0 0
Vlow_in low_in 0 {vdd}
XIPULSE pulse pulse_in vdd 0 sg13g2_inv_1
XIHIGH high high_in vdd 0 sg13g2_inv_1
XILOW low low_in vdd 0 sg13g2_inv_1

* held vctl and vc1, one ammeter per pump output
* Current sourced by a pump into its output flows back through its ammeter.
Vhold hold 0 0.6
Vup hold up_c1 0
Vdn hold dn_c1 0

* tracking up on every cycle, tracking down on every cycle
XUP low low pulse low low high low vmid hold up_c1 icp_ref vdd 0 cp
XDN low low low pulse low high low vmid hold dn_c1 icp_ref vdd 0 cp

.option klu
.control
* Pulses run from 20 ns, and three of them are measured from 60 ns, once the
* cascode on-levels have settled under the gate charge of every cycle.

alter Vhold dc = 0.3
tran 5p 80n 0 10p
meas tran charge_up_0p3 integ i(Vup) from=59.5n to=79.5n
meas tran charge_dn_0p3 integ i(Vdn) from=59.5n to=79.5n
let q_trk_up_fc_0p3 = -charge_up_0p3 / 3 * 1e15
let q_trk_dn_fc_0p3 = charge_dn_0p3 / 3 * 1e15
let q_trk_mismatch_pct_0p3 = 200 * (q_trk_up_fc_0p3 - q_trk_dn_fc_0p3) / (q_trk_up_fc_0p3 + q_trk_dn_fc_0p3)
print q_trk_up_fc_0p3 q_trk_dn_fc_0p3 q_trk_mismatch_pct_0p3

alter Vhold dc = 0.6
tran 5p 80n 0 10p
meas tran charge_up_0p6 integ i(Vup) from=59.5n to=79.5n
meas tran charge_dn_0p6 integ i(Vdn) from=59.5n to=79.5n
let q_trk_up_fc_0p6 = -charge_up_0p6 / 3 * 1e15
let q_trk_dn_fc_0p6 = charge_dn_0p6 / 3 * 1e15
let q_trk_mismatch_pct_0p6 = 200 * (q_trk_up_fc_0p6 - q_trk_dn_fc_0p6) / (q_trk_up_fc_0p6 + q_trk_dn_fc_0p6)
print q_trk_up_fc_0p6 q_trk_dn_fc_0p6 q_trk_mismatch_pct_0p6

alter Vhold dc = 0.9
tran 5p 80n 0 10p
meas tran charge_up_0p9 integ i(Vup) from=59.5n to=79.5n
meas tran charge_dn_0p9 integ i(Vdn) from=59.5n to=79.5n
let q_trk_up_fc_0p9 = -charge_up_0p9 / 3 * 1e15
let q_trk_dn_fc_0p9 = charge_dn_0p9 / 3 * 1e15
let q_trk_mismatch_pct_0p9 = 200 * (q_trk_up_fc_0p9 - q_trk_dn_fc_0p9) / (q_trk_up_fc_0p9 + q_trk_dn_fc_0p9)
print q_trk_up_fc_0p9 q_trk_dn_fc_0p9 q_trk_mismatch_pct_0p9
.endc
.end
