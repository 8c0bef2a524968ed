* cp: tracking step on the loop filter, acquisition charge per pulse
.include header.spice
.include cells.spice

.param period = 6.667n
.param width = 1n
.param edge = 100p

Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}
Vvmid vmid_source 0 0.6
Rvmid vmid_source vmid 5k

* icp_ref line: 10 uA into the bias block's unit diode
Iref vdd icp_ref 10u
XMREF icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1

* logic drive through kit inverters
* 1 ns pulses every reference cycle from 20 ns; trk_en and pfd_en high until
* 119 ns, which passes fifteen pulses
Vpulse_in pulse_in 0 pulse({vdd} 0 20n {edge} {edge} {width} {period})
Ven_in en_in 0 pulse(0 {vdd} 119n {edge} {edge} 1u 2u)
Vlow_in low_in 0 {vdd}
XIPULSE pulse pulse_in vdd 0 sg13g2_inv_1
XIEN enable en_in vdd 0 sg13g2_inv_1
XILOW low low_in vdd 0 sg13g2_inv_1

* tracking pumps on the loop filter
* The ring's vctl input is not yet a block here. Its stand-in is an hv pmos
* gate (w=20u l=1u) with source, drain and bulk at vcc.
XUP low low pulse low low enable low vmid up_ctl up_c1 icp_ref vdd 0 cp
XUPF up_ctl up_c1 0 lpf
XUPR vcc up_ctl vcc vcc sg13_hv_pmos w=20u l=1u ng=1
XDN low low low pulse low enable low vmid dn_ctl dn_c1 icp_ref vdd 0 cp
XDNF dn_ctl dn_c1 0 lpf
XDNR vcc dn_ctl vcc vcc sg13_hv_pmos w=20u l=1u ng=1
.ic v(up_ctl)=0.6 v(up_c1)=0.6 v(dn_ctl)=0.6 v(dn_c1)=0.6

* acquisition pumps with vctl held, one ammeter each
* Current sourced by a pump into its output flows back through its ammeter.
Vhold hold 0 0.6
Vacq_up hold acq_up_ctl 0
Vacq_dn hold acq_dn_ctl 0
XAUP pulse low low low enable low low vmid acq_up_ctl hold icp_ref vdd 0 cp
XADN low pulse low low enable low low vmid acq_dn_ctl hold icp_ref vdd 0 cp

.option klu
.control
tran 20p 350n 0 50p

* step per pulse once the charge has shared between C1 and C2
meas tran up_start find v(up_c1) at=19n
meas tran up_end find v(up_c1) at=350n
meas tran up_ctl_end find v(up_ctl) at=350n
meas tran dn_start find v(dn_c1) at=19n
meas tran dn_end find v(dn_c1) at=350n
let step_up_uv = (up_end - up_start) / 15 * 1e6
let step_dn_uv = (dn_start - dn_end) / 15 * 1e6
let settled_difference_uv = (up_ctl_end - up_end) * 1e6
let step_ppm_0p5 = step_up_uv * 0.5e9 / 2.4e9
let step_ppm_0p75 = step_up_uv * 0.75e9 / 2.4e9
let step_ppm_1p0 = step_up_uv * 1.0e9 / 2.4e9
print step_up_uv step_dn_uv settled_difference_uv
print step_ppm_0p5 step_ppm_0p75 step_ppm_1p0

* acquisition charge per 1 ns pulse, fifteen pulses
meas tran charge_up integ i(Vacq_up) from=19n to=119n
meas tran charge_dn integ i(Vacq_dn) from=19n to=119n
let q_up_fc = -charge_up / 15 * 1e15
let q_dn_fc = charge_dn / 15 * 1e15
let q_mismatch_pct = 200 * (q_up_fc - q_dn_fc) / (q_up_fc + q_dn_fc)
print q_up_fc q_dn_fc q_mismatch_pct
.endc
.end
