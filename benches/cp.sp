* cp: pump currents, mismatch, leakage and power against the held output
.include header.spice
.include cells.spice

Vvdd vdd 0 {vdd}
Vidle vdd_idle 0 {vdd}
Vvmid vmid_source 0 0.6
Rvmid vmid_source vmid 5k

* icp_ref line: 10 uA into the bias block's unit diode
Iref vdd icp_ref 10u
XMREF icp_ref icp_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1

* static logic levels through kit inverters
Vhigh_in high_in 0 0
Vlow_in low_in 0 {vdd}
XIHIGH high high_in vdd 0 sg13g2_inv_1
XILOW low low_in vdd 0 sg13g2_inv_1

* held vctl and vc1, one ammeter per pump output
* Current sourced by a pump into its output flows back through its ammeter.
Vhold hold 0 0.6
Vup_ctl hold up_ctl 0
Vup_c1 hold up_c1 0
Vdn_ctl hold dn_ctl 0
Vdn_c1 hold dn_c1 0
Vtu_ctl hold tu_ctl 0
Vtu_c1 hold tu_c1 0
Vtd_ctl hold td_ctl 0
Vtd_c1 hold td_c1 0
Voff_ctl hold off_ctl 0
Voff_c1 hold off_c1 0

* one pump on in each instance, every pump off in the last
XUP high low low low high low low vmid up_ctl up_c1 icp_ref vdd 0 cp
XDN low high low low high low low vmid dn_ctl dn_c1 icp_ref vdd 0 cp
XTU low low high low low high low vmid tu_ctl tu_c1 icp_ref vdd 0 cp
XTD low low low high low high low vmid td_ctl td_c1 icp_ref vdd 0 cp
XOFF high high high high low low low vmid off_ctl off_c1 icp_ref vdd_idle 0 cp

.control
dc Vhold 0.3 0.9 0.3

* currents sourced into the held node are positive
let i_up = -i(Vup_ctl)
let i_dn = i(Vdn_ctl)
let i_trk_up = -i(Vtu_c1)
let i_trk_dn = i(Vtd_c1)
let i_up_ua_0p3 = i_up[0] * 1e6
let i_up_ua_0p6 = i_up[1] * 1e6
let i_up_ua_0p9 = i_up[2] * 1e6
let i_dn_ua_0p3 = i_dn[0] * 1e6
let i_dn_ua_0p6 = i_dn[1] * 1e6
let i_dn_ua_0p9 = i_dn[2] * 1e6
let i_trk_up_ua_0p3 = i_trk_up[0] * 1e6
let i_trk_up_ua_0p6 = i_trk_up[1] * 1e6
let i_trk_up_ua_0p9 = i_trk_up[2] * 1e6
let i_trk_dn_ua_0p3 = i_trk_dn[0] * 1e6
let i_trk_dn_ua_0p6 = i_trk_dn[1] * 1e6
let i_trk_dn_ua_0p9 = i_trk_dn[2] * 1e6
print i_up_ua_0p3 i_up_ua_0p6 i_up_ua_0p9 i_dn_ua_0p3 i_dn_ua_0p6 i_dn_ua_0p9
print i_trk_up_ua_0p3 i_trk_up_ua_0p6 i_trk_up_ua_0p9 i_trk_dn_ua_0p3 i_trk_dn_ua_0p6 i_trk_dn_ua_0p9

* mismatch against the mean of up and down
let mismatch = 200 * (i_up - i_dn) / (i_up + i_dn)
let trk_mismatch = 200 * (i_trk_up - i_trk_dn) / (i_trk_up + i_trk_dn)
let mismatch_pct_0p3 = mismatch[0]
let mismatch_pct_0p6 = mismatch[1]
let mismatch_pct_0p9 = mismatch[2]
let trk_mismatch_pct_0p3 = trk_mismatch[0]
let trk_mismatch_pct_0p6 = trk_mismatch[1]
let trk_mismatch_pct_0p9 = trk_mismatch[2]
let mismatch_worst_pct = vecmax(abs(mismatch))
let trk_mismatch_worst_pct = vecmax(abs(trk_mismatch))
print mismatch_pct_0p3 mismatch_pct_0p6 mismatch_pct_0p9 mismatch_worst_pct
print trk_mismatch_pct_0p3 trk_mismatch_pct_0p6 trk_mismatch_pct_0p9 trk_mismatch_worst_pct

* every pump off: leakage into the held nodes, and the supply
let leak_vctl_pa_0p3 = -i(Voff_ctl)[0] * 1e12
let leak_vctl_pa_0p9 = -i(Voff_ctl)[2] * 1e12
let leak_vc1_pa_0p3 = -i(Voff_c1)[0] * 1e12
let leak_vc1_pa_0p9 = -i(Voff_c1)[2] * 1e12
let power_uw = -i(Vidle)[1] * v(vdd_idle)[1] * 1e6
print leak_vctl_pa_0p3 leak_vctl_pa_0p9 leak_vc1_pa_0p3 leak_vc1_pa_0p9 power_uw
.endc
.end
