* refbuf: injection pulse, logic clocks, gating and power
.include header.spice
.include cells.spice

.param pw1 = 0
.param pw0 = 0
.param period = {1/150e6}
.param first = 1n
.param gate_off = 29n
.param stop = 42n

* supplies
Vblock vdd_block gnd {vdd}
Vload vdd_load gnd {vdd}

* off-chip reference, 50 ohm and 100 ps edges
Vsource source gnd PULSE(0 {vdd} {first} 100p 100p {period/2-100p} {period})
Rsource source ref 50

* control bits from logic gates
Vcode1 code1_n gnd {vdd*(1-pw1)}
Vcode0 code0_n gnd {vdd*(1-pw0)}
Xcode1 pw1 code1_n vdd_load gnd sg13g2_inv_1
Xcode0 pw0 code0_n vdd_load gnd sg13g2_inv_1
Venable enable_n gnd PWL(0 0 {gate_off} 0 {gate_off+100p} {vdd})
Xenable inj_en enable_n vdd_load gnd sg13g2_inv_1

Xdut ref inj_en pw1 pw0 0 0 0 0 0 0 0 ref_clk clk75 inj_p inj_n samp_clk vdd_block gnd refbuf

* the ring's injection pair on s0's tail, whose common source sits near 0.4 V on an rppd
Xsteer steer_drain inj_p injection_tail gnd sg13_lv_nmos w=8.36u l=0.13u ng=2
Xnormal normal_drain inj_n injection_tail gnd sg13_lv_nmos w=8.36u l=0.13u ng=2
Xsteer_load vdd_load steer_drain gnd rppd w=2u l=2u
Xnormal_load vdd_load normal_drain gnd rppd w=2u l=2u
Xtail_load injection_tail gnd gnd rppd w=2u l=3u
Cwire_inj_p inj_p gnd 12f
Cwire_inj_n inj_n gnd 12f

* the sampler's clock input: its four gates on samp_clk, each pair drawn as an inverter
Xcatch_n catch_n samp_clk gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1
Xcatch_p catch_n samp_clk vdd_load vdd_load sg13_lv_pmos w=1.5u l=0.13u ng=1
Xtrack_n track_n samp_clk gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2
Xtrack_p track_n samp_clk vdd_load vdd_load sg13_lv_pmos w=1.5u l=0.13u ng=1
Cwire_samp_clk samp_clk gnd 16f

* pfd and logic flip-flops on ref_clk, logic flip-flop on clk75
Xpfd_ref pfd_q pfd_q_n ref_clk pfd_q_n vdd_load vdd_load gnd sg13g2_dfrbp_1
Xlogic_ref logic_q logic_q_n ref_clk logic_q_n vdd_load vdd_load gnd sg13g2_dfrbp_1
Xlogic_half half_q half_q_n clk75 half_q_n vdd_load vdd_load gnd sg13g2_dfrbp_1

.option klu
.tran 1p {stop} 0 10p

.control
run
let supply = v(vdd_block)[0]
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply

* fourth reference edge
meas tran t_ref when v(ref)=$&half rise=4
let window = t_ref + 1.5n
meas tran t_p_rise when v(inj_p)=$&half rise=1 from=$&t_ref
meas tran t_p_fall when v(inj_p)=$&half fall=1 from=$&t_ref
meas tran t_n_fall when v(inj_n)=$&half fall=1 from=$&t_ref
meas tran t_n_rise when v(inj_n)=$&half rise=1 from=$&t_ref
meas tran peak_p max v(inj_p) from=$&t_ref to=$&window
meas tran trough_n min v(inj_n) from=$&t_ref to=$&window
meas tran peak_samp max v(samp_clk) from=$&t_ref to=$&window
let width_p_ps = (t_p_fall - t_p_rise)*1e12
let width_n_ps = (t_n_rise - t_n_fall)*1e12
let skew_lead_ps = (t_p_rise - t_n_fall)*1e12
let skew_trail_ps = (t_p_fall - t_n_rise)*1e12
let ref_to_pulse_ps = (t_p_rise - t_ref)*1e12
let peak_p_pct = 100*peak_p/supply
let trough_n_pct = 100*trough_n/supply
print width_p_ps width_n_ps skew_lead_ps skew_trail_ps ref_to_pulse_ps peak_p_pct trough_n_pct

* Edge times and samp_clk are measured only where the pulse reaches their
* levels. The shortest code stops short of 80 % at fast, and a failed measure
* would end the run.
if peak_p > high
  meas tran rise_p trig v(inj_p) val=$&low rise=1 from=$&t_ref targ v(inj_p) val=$&high rise=1 from=$&t_ref
  meas tran fall_p trig v(inj_p) val=$&high fall=1 from=$&t_ref targ v(inj_p) val=$&low fall=1 from=$&t_ref
  let rise_p_ps = rise_p*1e12
  let fall_p_ps = fall_p*1e12
  print rise_p_ps fall_p_ps
end
if trough_n < low
  meas tran fall_n trig v(inj_n) val=$&high fall=1 from=$&t_ref targ v(inj_n) val=$&low fall=1 from=$&t_ref
  meas tran rise_n trig v(inj_n) val=$&low rise=1 from=$&t_ref targ v(inj_n) val=$&high rise=1 from=$&t_ref
  let fall_n_ps = fall_n*1e12
  let rise_n_ps = rise_n*1e12
  print fall_n_ps rise_n_ps
end
if peak_samp > half
  meas tran t_s_rise when v(samp_clk)=$&half rise=1 from=$&t_ref
  meas tran t_s_fall when v(samp_clk)=$&half fall=1 from=$&t_ref
  let samp_delay_rise_ps = (t_s_rise - t_p_rise)*1e12
  let samp_delay_fall_ps = (t_s_fall - t_p_fall)*1e12
  let samp_width_ps = (t_s_fall - t_s_rise)*1e12
  let start_after_samp_ps = (t_p_rise - t_s_rise)*1e12
  let centre_after_samp_ps = ((t_p_rise + t_p_fall)/2 - t_s_rise)*1e12
  let end_after_samp_ps = (t_p_fall - t_s_rise)*1e12
  print samp_delay_rise_ps samp_delay_fall_ps samp_width_ps
  print start_after_samp_ps centre_after_samp_ps end_after_samp_ps
end
let peak_samp_pct = 100*peak_samp/supply
print peak_samp_pct

* the width's parts: late1 to sense is the ramp, sense to trail_src and late1 to lead_src are gates
meas tran t_late1 when v(xdut.late1)=$&half rise=1 from=$&t_ref
meas tran t_sense when v(xdut.sense)=$&half fall=1 from=$&t_ref
meas tran t_trail_src when v(xdut.trail_src)=$&half fall=1 from=$&t_ref
meas tran t_lead_src when v(xdut.lead_src)=$&half fall=1 from=$&t_ref
let ramp_ps = (t_sense - t_late1)*1e12
let trail_gates_ps = (t_trail_src - t_sense)*1e12
let lead_gates_ps = (t_lead_src - t_late1)*1e12
print ramp_ps trail_gates_ps lead_gates_ps

* clocks
meas tran ref_clk_rise when v(ref_clk)=$&half rise=3
meas tran ref_clk_next when v(ref_clk)=$&half rise=4
meas tran ref_clk_fall when v(ref_clk)=$&half fall=1 from=$&ref_clk_rise
meas tran clk75_rise when v(clk75)=$&half rise=1
meas tran clk75_next when v(clk75)=$&half rise=2
meas tran clk75_fall when v(clk75)=$&half fall=1 from=$&clk75_rise
let ref_clk_mhz = 1e-6/(ref_clk_next - ref_clk_rise)
let ref_clk_duty_pct = 100*(ref_clk_fall - ref_clk_rise)/(ref_clk_next - ref_clk_rise)
let clk75_mhz = 1e-6/(clk75_next - clk75_rise)
let clk75_duty_pct = 100*(clk75_fall - clk75_rise)/(clk75_next - clk75_rise)
meas tran t_ref_clk when v(ref_clk)=$&half rise=1 from=$&t_ref
let ref_to_ref_clk_ps = (t_ref_clk - t_ref)*1e12
print ref_clk_mhz ref_clk_duty_pct clk75_mhz clk75_duty_pct ref_to_ref_clk_ps

* gating with inj_en low, from 2 ns after it falls
let off_start = 31n
let off_stop = 42n
meas tran off_inj_p_max max v(inj_p) from=$&off_start to=$&off_stop
meas tran off_inj_n_min min v(inj_n) from=$&off_start to=$&off_stop
meas tran off_samp_max max v(samp_clk) from=$&off_start to=$&off_stop
let off_inj_p_mv = 1e3*off_inj_p_max
let off_inj_n_drop_mv = 1e3*(supply - off_inj_n_min)
let off_samp_mv = 1e3*off_samp_max
print off_inj_p_mv off_inj_n_drop_mv off_samp_mv

* excursions past the rails on the outputs and the output gates' inputs
let settle = 5n
let over = 0
let under = 0
foreach node inj_p inj_n samp_clk xdut.lead xdut.lead_bar xdut.trail xdut.trail_bar
  meas tran top max v($node) from=$&settle to=$&off_stop
  meas tran bottom min v($node) from=$&settle to=$&off_stop
  if top - supply > over
    let over = top - supply
  end
  if bottom < -under
    let under = -bottom
  end
end
let overshoot_mv = 1e3*over
let undershoot_mv = 1e3*under
print overshoot_mv undershoot_mv

* power from vdd over whole reference cycles, with and without injection
let on_start = 1n + 1/150e6
let on_stop = 1n + 4/150e6
let off_cycle_start = 1n + 5/150e6
let off_cycle_stop = 1n + 6/150e6
meas tran current_on avg i(Vblock) from=$&on_start to=$&on_stop
meas tran current_off avg i(Vblock) from=$&off_cycle_start to=$&off_cycle_stop
let power_uw = -1e6*current_on*supply
let power_gated_uw = -1e6*current_off*supply
print power_uw power_gated_uw

* largest voltage across each pair of terminals of the refbuf's lv devices, written by refbuf.py
* LV_PAIRS
.endc
.end
