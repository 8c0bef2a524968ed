* phbuf bench: ring or divider stand-in, ADC clock load
.include header.spice
.include cells.spice

.param freq = 2.4e9
.param sine = 1
.param cnode = 100f
.param edge = 60p
.param cycles = 8
* The coupling nodes settle to their self-bias over about 20 ns, so edges are read from
* 40 ns on.
.param tstart = 40n
.param tstop = {tstart + (cycles + 2) / freq}
* The step is also held at 4 ps so that the 35 ps output edges are resolved
* at the divider's low input frequencies.
.param tstep = {min(1 / (50 * freq), 4p)}
* common-mode pulse on the stand-in's loads, off at zero height
.param cm_height = 0
.param cm_centre = 1u
.param cm_width = 220p
.param cm_edge = 20p
.csparam freq = {freq}
.csparam cycles = {cycles}
.csparam tstart = {tstart}
.csparam supply = {vdd}

* supplies, the buffer under test on its own
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vvccs vccs 0 {vcc}
Vvdds vdds 0 {vdd}
Ven en 0 {vdd}

* bias lines from the bias cell at this corner, enabled through a 1 kohm logic output
Vbias_en bias_high 0 {vdd}
Rbias_en bias_high bias_en 1k
xbias bias_en ibias_ring ibias_div ibias_buf ibias_smp icp_ref vmid vccs vdds 0 bias

* ring stage stand-in, 1 mA into 450 ohm
* The loads hang from their own supply, which steps down for the common-mode pulse, so
* both nodes move through the loads while the pair's current and the differential stay.
Vload vload 0 PULSE({vcc} {vcc - cm_height} {cm_centre - (cm_width + cm_edge) / 2} {cm_edge} {cm_edge} {cm_width - cm_edge} 1)
XRLP vload sp 0 rppd w=2u l=3.46u
XRLN vload sn 0 rppd w=2u l=3.46u
XQP1 sp bp tail 0 npn13G2 Nx=1
XQP2 sp bp tail 0 npn13G2 Nx=1
XQP3 sp bp tail 0 npn13G2 Nx=1
XQP4 sp bp tail 0 npn13G2 Nx=1
XQN1 sn bn tail 0 npn13G2 Nx=1
XQN2 sn bn tail 0 npn13G2 Nx=1
XQN3 sn bn tail 0 npn13G2 Nx=1
XQN4 sn bn tail 0 npn13G2 Nx=1
XMT tail ibias_ring 0 0 sg13_hv_nmos w=5u l=1u m=20

* estimated node load: next stage, tap loads, band bank and wire
CSP sp 0 {cnode}
CSN sn 0 {cnode}

* drive: a sine for the ring, a pulse with real edges for the divider
VSP bps bpm SIN(0 {0.2 * sine} {freq} 0 0 0)
VPP bpm 0 PULSE({vcc - 0.25 + 0.2 * (1 - sine)} {vcc - 0.25 - 0.2 * (1 - sine)} 0 {edge} {edge} {0.5 / freq - edge} {1 / freq})
VSN bns bnm SIN(0 {0.2 * sine} {freq} 0 0 180)
VPN bnm 0 PULSE({vcc - 0.25 - 0.2 * (1 - sine)} {vcc - 0.25 + 0.2 * (1 - sine)} 0 {edge} {edge} {0.5 / freq - edge} {1 / freq})
RBP bps bp 200
RBN bns bn 200

* buffer under test and the complementary phase on the same nodes
XDUT sp sn en out ibias_buf vcc vdd 0 phbuf
XOPP sn sp en outb ibias_buf vccs vdds 0 phbuf

* ADC clock input and estimated wire
CADC out 0 30f
CWIRE out 0 20f
CADCB outb 0 30f
CWIREB outb 0 20f

* KLU stopped on singular pivots in this deck's operating point, where the default
* solver converges.
.option noopiter
.tran {tstep} {tstop}

.control
run
let vd = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
wrdata phbuf.dat vd v(out) v(outb)
let period = 1 / freq
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply
let sum_rise = 0
let sum_fall = 0
let sum_high = 0
let sum_tr = 0
let sum_tf = 0
let t0 = tstart
let k = 0
while k < cycles
  meas tran t_in_rise when vd=0 rise=1 td=$&t0
  meas tran t_out_rise when v(out)=$&half rise=1 td=$&t_in_rise
  meas tran t_in_fall when vd=0 fall=1 td=$&t_in_rise
  meas tran t_out_fall when v(out)=$&half fall=1 td=$&t_in_fall
  meas tran t_r20 when v(out)=$&low rise=1 td=$&t_in_rise
  meas tran t_r80 when v(out)=$&high rise=1 td=$&t_in_rise
  meas tran t_f80 when v(out)=$&high fall=1 td=$&t_in_fall
  meas tran t_f20 when v(out)=$&low fall=1 td=$&t_in_fall
  let sum_rise = sum_rise + t_out_rise - t_in_rise
  let sum_fall = sum_fall + t_out_fall - t_in_fall
  let sum_high = sum_high + t_out_fall - t_out_rise
  let sum_tr = sum_tr + t_r80 - t_r20
  let sum_tf = sum_tf + t_f20 - t_f80
  let t0 = t_in_rise + period / 2
  let k = k + 1
end
let t_end = t0 + period / 2

* figures
let delay_rise_ps = sum_rise / cycles * 1e12
let delay_fall_ps = sum_fall / cycles * 1e12
let delay_skew_ps = delay_fall_ps - delay_rise_ps
let duty_pct = sum_high / cycles / period * 100
let edge_rise_ps = sum_tr / cycles * 1e12
let edge_fall_ps = sum_tf / cycles * 1e12
meas tran i_vcc avg i(Vvcc) from=$&tstart to=$&t_end
meas tran i_vdd avg i(Vvdd) from=$&tstart to=$&t_end
meas tran in_high max v(sp) from=$&tstart to=$&t_end
meas tran in_low min v(sp) from=$&tstart to=$&t_end
let power_vcc_mw = -i_vcc * v(vcc)[0] * 1e3
let power_vdd_mw = -i_vdd * supply * 1e3
let power_mw = power_vcc_mw + power_vdd_mw
let in_swing_v = in_high - in_low
print delay_rise_ps delay_fall_ps delay_skew_ps duty_pct edge_rise_ps edge_fall_ps
print power_vcc_mw power_vdd_mw power_mw in_swing_v
print tstart
.endc
.end
