* loop_models: behavioural ring, dividers and phase buffers of the settling deck, in place of the top's own
* The driver fills in the corner's fitted figures; every other block of the top stays as it is.

$ring_model

.subckt ring inj_p inj_n band4 band3 band2 band1 band0 vctl ibias_ring s0p s1p s2p s3p s0n s1n s2n s3n vcc vdd gnd
* the ring's own V-to-I and injected stage, as the loads of vctl, inj_p and inj_n
$injected

xmodel inj_p vctl s0p s1p s2p s3p s0n s1n s2n s3n vcc gnd ring_model
.ends ring

* divide by 2: a count of the input's crossings, CML levels out
.subckt div2 inp inn outp outn ibias_div vcc gnd
bdiff diff gnd v = v(inp) - v(inn)
ain [diff] [clock] div2_in
adivide clock half div2_half
aout [half] [level] div2_out
bp p_source gnd v = v(vcc)/$vcc*($div_common + $div_amplitude*(2*v(level) - 1))
rp p_source outp 50
bn n_source gnd v = v(vcc)/$vcc*($div_common - $div_amplitude*(2*v(level) - 1))
rn n_source outn 50
.model div2_in adc_bridge(in_low=-0.02 in_high=0.02)
.model div2_half d_fdiv(div_factor=2 high_cycles=1)
.model div2_out dac_bridge(out_low=0 out_high=1 t_rise=40p t_fall=40p)
.ends div2

* divide by 3 or 4 on sel34, then a kit buffer for the output's edges
.subckt div34 clk sel34 rst_n div_clk vdd gnd
ain [clk sel34] [clock select] div34_in
afour clock four div34_four
athree clock three div34_three
anot select other div34_not
aand4 [select four] pick4 div34_and
aand3 [other three] pick3 div34_and
aor [pick4 pick3] divided div34_or
aout [divided] [level] div34_out
xbuf div_clk level vdd gnd sg13g2_buf_1
.model div34_in adc_bridge(in_low=$cmos_low in_high=$cmos_high)
.model div34_four d_fdiv(div_factor=4 high_cycles=2)
.model div34_three d_fdiv(div_factor=3 high_cycles=2)
.model div34_not d_inverter
.model div34_and d_and
.model div34_or d_or
.model div34_out dac_bridge(out_low=0 out_high=$vdd t_rise=50p t_fall=50p)
.ends div34

* phase buffer: its own bias-line tails, drains on vcc, and its output resting low
* The behavioural ring drives every node through 50 ohm, so the buffers' followers,
* pre-amplifiers and CMOS stages act on nothing in this deck, and no block of the loop reads
* a phase output. A comparator of inp and inn on each output tripled the deck's CPU for
* its 5 ps edges (doc/failures/loop-settle-buffer-operating-point.rst).
.subckt phbuf inp inn en out ibias_buf vcc vdd gnd
$buffer_tails
rout out gnd 200
.ends phbuf
