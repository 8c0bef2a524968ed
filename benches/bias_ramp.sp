* bias: vcc ramp with enable held low or high
.include header.spice
.include cells.spice

.param enable = 0
.param t_start = 0.2u
.param t_ramp = 1u

* supplies: vcc ramps, vdd is up
Vvcc vcc 0 PWL(0 0 {t_start} 0 {t_start + t_ramp} {vcc})
Vvdd vdd 0 {vdd}

* enable held through a kit inverter
Vdrive drive 0 {vdd * (1 - enable)}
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

.option klu
.control
tran 1n 3u 0 2n
let i_ring = -i(Vtest_ring)
let i_div = -i(Vtest_div)
let i_buf = -i(Vtest_buf)
let i_smp = -i(Vtest_smp)
let i_cp = -i(Vtest_cp)
set wr_singlescale
set wr_vecnames
wrdata bias_ramp.txt v(vcc) v(ibias_ring) v(ibias_div) v(ibias_buf) v(ibias_smp) v(icp_ref) v(vmid) i_ring i_div i_buf i_smp i_cp
.endc
.end
