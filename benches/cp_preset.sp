* cp: preset settling of vctl and vc1 to vmid
.include header.spice
.include cells.spice

.param edge = 100p

Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}

* icp_ref line: 10 uA into the bias block's unit diode
Iref vdd icp_ref 10u
XMREF icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1

* vmid: 0.6 V behind the bias block's largest source impedance, one per pump
Vmid_low mid_low_source 0 0.6
Rmid_low mid_low_source vmid_low 5k
Vmid_high mid_high_source 0 0.6
Rmid_high mid_high_source vmid_high 5k

* logic drive through kit inverters
* Every pump is asked to run, and preset rises at 10 ns and must hold them off.
Vpreset_in preset_in 0 pulse({vdd} 0 10n {edge} {edge} 10u 20u)
Vhigh_in high_in 0 0
XIPRESET preset preset_in vdd 0 sg13g2_inv_1
XIHIGH high high_in vdd 0 sg13g2_inv_1

* pumps on the loop filter, starting from 0.2 V and from 1.0 V
* The ring's vctl input is not yet a block here. Its stand-in is an hv pmos
* gate (w=20u l=1u) with source, drain and bulk at vcc.
XLOW high high high high high high preset vmid_low low_ctl low_c1 icp_ref vdd 0 cp
XLOWF low_ctl low_c1 0 lpf
XLOWR vcc low_ctl vcc vcc sg13_hv_pmos w=20u l=1u ng=1
XHIGH high high high high high high preset vmid_high high_ctl high_c1 icp_ref vdd 0 cp
XHIGHF high_ctl high_c1 0 lpf
XHIGHR vcc high_ctl vcc vcc sg13_hv_pmos w=20u l=1u ng=1
.ic v(low_ctl)=0.2 v(low_c1)=0.2 v(high_ctl)=1.0 v(high_c1)=1.0

.option klu
.control
tran 1n 4u 0 2n

* time from preset to within 5 mV of 0.6 V, the later of vctl and vc1
meas tran low_ctl_time when v(low_ctl)=0.595 rise=1
meas tran low_c1_time when v(low_c1)=0.595 rise=1
meas tran high_ctl_time when v(high_ctl)=0.605 fall=1
meas tran high_c1_time when v(high_c1)=0.605 fall=1
let settle_from_0p2_us = (max(low_ctl_time, low_c1_time) - 10e-9) * 1e6
let settle_from_1p0_us = (max(high_ctl_time, high_c1_time) - 10e-9) * 1e6
print settle_from_0p2_us settle_from_1p0_us

* final offset with every pump asked to run
meas tran low_final find v(low_c1) at=4u
meas tran high_final find v(high_c1) at=4u
let final_offset_low_mv = (low_final - 0.6) * 1e3
let final_offset_high_mv = (high_final - 0.6) * 1e3
print final_offset_low_mv final_offset_high_mv
.endc
.end
