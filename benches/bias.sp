* bias: enable step with estimated line loads and test mirrors
.include header.spice
.include cells.spice

.param t_rise = 0.5u
.param t_fall = 3u
.param t_probe = 2.2u
.param i_probe = 10u

* supplies
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}

* enable from a pulse through a kit inverter
Vdrive drive 0 PULSE({vdd} 0 {t_rise} 100p 100p {t_fall - t_rise} 10u)
Xdrive en drive vdd 0 sg13g2_inv_1

Xbias en ibias_ring ibias_div ibias_buf ibias_smp icp_ref vmid vcc vdd 0 bias

* estimated gate loads of the blocks (200, 80, 120 and 40 unit gates), ideal capacitors
Cring ibias_ring 0 2p
Cdiv ibias_div 0 0.8p
Cbuf ibias_buf 0 1.2p
Csmp ibias_smp 0 0.4p

* test mirrors, drains held by sources
XTring test_ring ibias_ring 0 0 sg13_hv_nmos w=5u l=1u ng=1
XTdiv test_div ibias_div 0 0 sg13_hv_nmos w=5u l=1u ng=1
XTbuf test_buf ibias_buf 0 0 sg13_hv_nmos w=5u l=1u ng=1
XTsmp test_smp ibias_smp 0 0 sg13_hv_nmos w=5u l=1u ng=1
XTcp test_cp icp_ref 0 0 sg13_lv_nmos w=2u l=2u ng=1
Vtest_ring test_ring 0 1.5
Vtest_div test_div 0 1.5
Vtest_buf test_buf 0 1.5
Vtest_smp test_smp 0 1.5
Vtest_cp test_cp 0 0.6

* vmid source impedance probe: a current step well after settling
Iprobe vmid 0 PULSE(0 {i_probe} {t_probe} 10n 10n 0.4u 10u)

.option klu
.control
tran 1n 4u 0 2n
let i_ring = -i(Vtest_ring)
let i_div = -i(Vtest_div)
let i_buf = -i(Vtest_buf)
let i_smp = -i(Vtest_smp)
let i_cp = -i(Vtest_cp)
let p_total = -v(vcc)*i(Vvcc) - v(vdd)*i(Vvdd)
set wr_singlescale
set wr_vecnames
wrdata bias_enable.txt v(en) v(ibias_ring) v(ibias_div) v(ibias_buf) v(ibias_smp) v(icp_ref) v(vmid) i_ring i_div i_buf i_smp i_cp p_total

meas tran current_ring avg i_ring from=1.9u to=2.1u
meas tran current_div avg i_div from=1.9u to=2.1u
meas tran current_buf avg i_buf from=1.9u to=2.1u
meas tran current_smp avg i_smp from=1.9u to=2.1u
meas tran current_cp avg i_cp from=1.9u to=2.1u
meas tran vmid_open avg v(vmid) from=1.9u to=2.1u
meas tran vmid_probed avg v(vmid) from=2.5u to=2.6u
meas tran power_on avg p_total from=1.9u to=2.1u
meas tran power_off avg p_total from=0.3u to=0.45u
.endc
.end
