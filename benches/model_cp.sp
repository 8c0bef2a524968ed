* model_cp: pump currents, tracking charge and loop filter, biased by the bias cell
.include header.spice
.include cells.spice
* top.spice brings in every block, the ring's V-to-I among them
.include top.spice

.param vhold = 0.6
.param period = 6.667n
.param width = 1n
.param edge = 100p
.param stop = 87n
.param probe = 100k

* supplies
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}

* bias cell, enabled; icp_ref and vmid loaded as the top level routes them
Vhigh high 0 {vdd}
Rlogic_en high en 1k $ logic output impedance
Xbias en ibias_ring ibias_div ibias_buf ibias_smp icp_ref vmid vcc vdd 0 bias
Cw_icp_ref icp_ref 0 16f $ estimated wire, 80 um from the bias cell
Cw_vmid vmid 0 16f $ estimated wire, 80 um from the bias cell

* logic inputs through kit inverters
* The operating points take up and dn from their dc levels. In the transient the
* sampler's 1 ns pulses alternate, up in even reference cycles and dn in odd ones.
Vup_in up_in 0 {vdd}
Vdn_in dn_in 0 {vdd}
Vtrk_up_in trk_up_in 0 pulse({vdd} 0 20n {edge} {edge} {width} {2 * period})
Vtrk_dn_in trk_dn_in 0 pulse({vdd} 0 {20n + period} {edge} {edge} {width} {2 * period})
Vhigh_in high_in 0 0
Vlow_in low_in 0 {vdd}
XIUP up up_in vdd 0 sg13g2_inv_1
XIDN dn dn_in vdd 0 sg13g2_inv_1
XITRKUP trk_up trk_up_in vdd 0 sg13g2_inv_1
XITRKDN trk_dn trk_dn_in vdd 0 sg13g2_inv_1
XIHIGH on high_in vdd 0 sg13g2_inv_1
XILOW off low_in vdd 0 sg13g2_inv_1

* vctl and vc1 held at the operating point, one ammeter each
* Current sourced by the pump into an output flows back through its ammeter.
Vhold hold 0 {vhold}
Vctl hold ctl 0
Vc1 hold c1 0
Cw_vctl ctl 0 16f $ estimated wire, 80 um to the V-to-I
Cw_vc1 c1 0 8f $ estimated wire, 40 um to the filter

XCP up dn trk_up trk_dn on on off vmid ctl c1 icp_ref vdd 0 cp

* loop filter loaded by the ring's V-to-I, driven on vctl and on vc1 in turn
Vfilter_ctl filter_ctl 0 dc {vhold} ac 1
Vfilter_c1 filter_c1 0 dc {vhold}
XFILTER filter_ctl filter_c1 0 lpf
XVTOI filter_ctl ibias_ring unit_filter sw_bias_filter cc_bias_filter casc_filter vcc vdd 0 ring_vtoi
Cw_filter_ctl filter_ctl 0 16f $ estimated wire, 80 um to the V-to-I
Cw_filter_c1 filter_c1 0 8f $ estimated wire, 40 um to the filter
Vplate_ctl plate_ctl 0 dc {vhold}
Vplate_c1 plate_c1 0 dc {vhold} ac 1
XPLATE plate_ctl plate_c1 0 lpf
XVTOI_PLATE plate_ctl ibias_ring unit_plate sw_bias_plate cc_bias_plate casc_plate vcc vdd 0 ring_vtoi
Cw_plate_ctl plate_ctl 0 16f $ estimated wire, 80 um to the V-to-I
Cw_plate_c1 plate_c1 0 8f $ estimated wire, 40 um to the filter

* The operating point needs noopiter (VBIC self-heating). Under KLU it converges at
* tt and fast but not at slow, where every stepping stops on singular pivots in the
* pump, the bias cell and the V-to-I, so this deck keeps the default solver.
.option noopiter
.save i(Vctl) i(Vc1) v(vmid) i(Vfilter_ctl) i(Vplate_c1)

.csparam level = {vdd}
.csparam stop = {stop}
.csparam probe = {probe}
.control
set wr_singlescale
set wr_vecnames

* acquisition up, then down, each held on
alter Vup_in dc = 0
op
let acq_up_a = -i(Vctl)
let vmid_v = v(vmid)
print acq_up_a vmid_v
alter Vup_in dc = $&level
alter Vdn_in dc = 0
op
let acq_dn_a = i(Vctl)
print acq_dn_a
alter Vdn_in dc = $&level

* admittances into vctl (vc1 held) and into vc1 (vctl held)
ac lin 1 $&probe $&probe
let ctl_re = real(-i(Vfilter_ctl))
let ctl_im = imag(-i(Vfilter_ctl))
let c1_re = real(-i(Vplate_c1))
let c1_im = imag(-i(Vplate_c1))
print ctl_re ctl_im c1_re c1_im

* tracking charge per pulse

tran 20p $&stop 0 50p
wrdata model_cp.dat i(Vc1)
quit
.endc
.end
