* refbuf: reference squarer, logic clocks and injection pulse generator

* half of the ramp resistor, 7.5 kohm
* Each segment is a 0.5 um square, so its two contact heads carry about a third of its
* 394 ohm. The kit gives the heads a temperature coefficient of -950 ppm/K and no wcs or
* bcs spread, so the chain moves about +5% at slow and -5% at fast, where one long rppd
* moves +12% and -11%.
.subckt refbuf_ramp_half a b gnd
XR1 a n1 gnd rppd w=0.5u l=0.5u $ one square between two heads
XR2 n1 n2 gnd rppd w=0.5u l=0.5u $ as XR1
XR3 n2 n3 gnd rppd w=0.5u l=0.5u $ as XR1
XR4 n3 n4 gnd rppd w=0.5u l=0.5u $ as XR1
XR5 n4 n5 gnd rppd w=0.5u l=0.5u $ as XR1
XR6 n5 n6 gnd rppd w=0.5u l=0.5u $ as XR1
XR7 n6 n7 gnd rppd w=0.5u l=0.5u $ as XR1
XR8 n7 n8 gnd rppd w=0.5u l=0.5u $ as XR1
XR9 n8 n9 gnd rppd w=0.5u l=0.5u $ as XR1
XR10 n9 n10 gnd rppd w=0.5u l=0.5u $ as XR1
XR11 n10 n11 gnd rppd w=0.5u l=0.5u $ as XR1
XR12 n11 n12 gnd rppd w=0.5u l=0.5u $ as XR1
XR13 n12 n13 gnd rppd w=0.5u l=0.5u $ as XR1
XR14 n13 n14 gnd rppd w=0.5u l=0.5u $ as XR1
XR15 n14 n15 gnd rppd w=0.5u l=0.5u $ as XR1
XR16 n15 n16 gnd rppd w=0.5u l=0.5u $ as XR1
XR17 n16 n17 gnd rppd w=0.5u l=0.5u $ as XR1
XR18 n17 n18 gnd rppd w=0.5u l=0.5u $ as XR1
XR19 n18 b gnd rppd w=0.5u l=0.5u $ as XR1
.ends refbuf_ramp_half

.subckt refbuf ref inj_en pw1 pw0 dly6 dly5 dly4 dly3 dly2 dly1 dly0 ref_clk clk75 inj_p inj_n samp_clk vdd gnd base=2.1u

* input squarer
Xsquare_n ref_n ref gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 $ small pin load on the 50 ohm line
Xsquare_p ref_n ref vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ p/n 2: threshold near vdd/2

* clock branch
Xclean_n ref_sq ref_n gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 $ feeds the clock branches only
Xclean_p ref_sq ref_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ p/n 2
Xrefclk1_n ref_clk_n ref_sq gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1 $ fanout about 3
Xrefclk1_p ref_clk_n ref_sq vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ p/n 2
Xrefclk2_n ref_clk ref_clk_n gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 $ two flip-flop clocks plus wire
Xrefclk2_p ref_clk ref_clk_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ p/n 2

* toggle for clk75
Xtoggle half half_n ref_sq half_n vdd vdd gnd sg13g2_dfrbp_1 $ kit flip-flop, q_n back to d: toggles on every reference edge
Xclk75_n clk75 half_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 $ one flip-flop clock plus wire
Xclk75_p clk75 half_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ p/n 2

* pulse path delay
* The sampler must time a crossing that the pulse has not yet reached, within about
* 60 ps after the pulse centre, and its latch decides some 55 ps after samp_clk. The
* pulse therefore starts about 150 ps after the edge that samp_clk's trim starts from.
Xlate1_n late1 ref_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 $ resets the ramp between pulses
Xlate1_p late1 ref_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ starts the ramp: small on-resistance beside its 15 kohm
Xlate2_n late2 late1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum stage of the delay
Xlate2_p late2 late1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ p/n 2
Xlate3_n late3 late2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum stage of the delay
Xlate3_p late3 late2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ p/n 2
Xlate4_n ref_late late3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives positive alone, at the fanout it had with two loads
Xlate4_p ref_late late3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ p/n 2

* leading edge with enable
Xpositive_n ref_pos ref_late gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 $ fanout about 3 into the lead gate
Xpositive_p ref_pos ref_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ p/n 2
Xlead_a lead_src ref_pos lead_stack gnd sg13_lv_nmos w=3u l=0.13u ng=2 $ two-high stack, edge speed of the trail source
Xlead_b lead_stack inj_en gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 $ two-high stack
Xlead_c lead_src ref_pos vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ parallel pull-up
Xlead_d lead_src inj_en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ holds lead_src high when off

* pulse width ramp
* The pulse ends where an RC ramp from late1 crosses sense's threshold, about a third of
* vdd, so its width is mostly R C. The lead edge leaves late1 through five gates (about
* 180 ps at tt) and the trail through the ramp and three (about 125 ps), so some 55 ps of
* gate delay comes off the ramp's time, and its growth at slow takes back part of the R
* C's. base is a parameter only so that design scans can move code 0.
Xramp_a late1 ramp_mid gnd refbuf_ramp_half $ 7.5 kohm
Xramp_b ramp_mid ramp gnd refbuf_ramp_half $ 7.5 kohm
Xload_base ramp gnd cap_cmim w=base l=base $ 6.6 fF, always on: code 0 at about 175 ps at tt
Xload0 ramp bottom0 cap_cmim w=2u l=2u $ 6 fF: code 1 about 47 ps wider
Xswitch0 bottom0 pw0 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 $ on-resistance a twentieth of the ramp's
Xload1 ramp bottom1 cap_cmim w=3.1u l=3.1u $ 14.4 fF: code 2 about 119 ps wider than code 0
Xswitch1 bottom1 pw1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 $ as switch0, for 2.4 times the load
Xsense_n sense ramp gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 $ strong nmos: trips near the nmos threshold
Xsense_p sense ramp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum: only restores sense between pulses
Xedge_n edge sense gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on sense
Xedge_p edge sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ p/n 2

* trailing edge with enable
* With inj_en low the trail is held too. A trail that ran on left nor_stack and
* nand_stack floating between the output gates' off devices, kicked 0.18 V past the rails.
Xtrail_a trail_src edge trail_stack gnd sg13_lv_nmos w=3u l=0.13u ng=2 $ as lead_a
Xtrail_b trail_stack inj_en gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 $ as lead_b
Xtrail_c trail_src edge vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ as lead_c
Xtrail_d trail_src inj_en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ as lead_d

* lead splitter
* Each splitter makes a signal and its complement that cross together, which
* lets the nor and the nand switch at the same instant.
Xlead_pass_n lead_src vdd lead_true gnd sg13_lv_nmos w=1u l=0.13u ng=1 $ always-on pass gate, trimmed to the inverter's delay
Xlead_pass_p lead_src gnd lead_true vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ p/n 2
Xlead_inv_n lead_comp lead_src gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 $ drives one output buffer
Xlead_inv_p lead_comp lead_src vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ p/n 2
Xlead_align1_n lead_comp lead_true gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak cross-coupled pair aligns the two crossings
Xlead_align1_p lead_comp lead_true vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ p/n 2
Xlead_align2_n lead_true lead_comp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as align1
Xlead_align2_p lead_true lead_comp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ p/n 2
Xlead_buf1_n lead_bar lead_comp gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the output nor
Xlead_buf1_p lead_bar lead_comp vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=4 $ p/n 2.6: equal rise and fall into the output gate
Xlead_buf2_n lead lead_true gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 $ weak: lead falls only to reset, slowly, so its kick into inj_n stays low
Xlead_buf2_p lead lead_true vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=4 $ p/n 2.6: equal rise and fall into the output gate

* trail splitter
Xtrail_pass_n trail_src vdd trail_true gnd sg13_lv_nmos w=1.27u l=0.13u ng=1 $ trimmed on its own: here the pass side feeds the nor
Xtrail_pass_p trail_src gnd trail_true vdd sg13_lv_pmos w=2.54u l=0.13u ng=2 $ p/n 2
Xtrail_inv_n trail_comp trail_src gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as the lead splitter
Xtrail_inv_p trail_comp trail_src vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ p/n 2
Xtrail_align1_n trail_comp trail_true gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as the lead splitter
Xtrail_align1_p trail_comp trail_true vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ p/n 2
Xtrail_align2_n trail_true trail_comp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as the lead splitter
Xtrail_align2_p trail_true trail_comp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ p/n 2
Xtrail_buf1_n trail trail_comp gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the output nand
Xtrail_buf1_p trail trail_comp vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 $ weak: trail rises only to reset, slowly, as lead falls
Xtrail_buf2_n trail_bar trail_true gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 $ drives the output nor
Xtrail_buf2_p trail_bar trail_true vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=4 $ p/n 2.6: equal rise and fall into the output gate

* inj_p: nor of lead_bar and trail_bar
* The late input (lead_bar) must sit next to the output: trail_bar's device at
* vdd then keeps nor_stack charged, and the pulse starts without charging it.
Xnor_lead_p inj_p lead_bar nor_stack vdd sg13_lv_pmos w=26u l=0.13u ng=10 $ series pull-up: 20u switch gate plus own drains
Xnor_trail_p nor_stack trail_bar vdd vdd sg13_lv_pmos w=26u l=0.13u ng=10 $ series pull-up
Xnor_lead_n inj_p lead_bar gnd gnd sg13_lv_nmos w=14.6u l=0.13u ng=5 $ parallel pull-down, trimmed so inj_p falls as inj_n rises
Xnor_trail_n inj_p trail_bar gnd gnd sg13_lv_nmos w=14.6u l=0.13u ng=5 $ ends the pulse

* inj_n: nand of lead and trail
Xnand_lead_n inj_n lead nand_stack gnd sg13_lv_nmos w=10u l=0.13u ng=5 $ series pull-down, matched to the nor's pull-up
Xnand_trail_n nand_stack trail gnd gnd sg13_lv_nmos w=10u l=0.13u ng=5 $ series pull-down
Xnand_lead_p inj_n lead vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 $ parallel pull-up, matched to the nor's pull-down
Xnand_trail_p inj_n trail vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 $ ends the pulse

* inj_n neutralization
* Both resets reach inj_n through the nand's gate-drain capacitance, about 15 fC each,
* and the normal switch on inj_n turns that into a kick of s0's tail current: at tt the
* two kicks left the ring about 430 ppm fast between pulses. A small inverter on each
* splitter drives the reset's complement onto inj_n through a capacitor that takes the
* charge back. inj_p needs none, since the steer switch stays far below its threshold.
Xlead_neut_n lead_neut lead_comp gnd gnd sg13_lv_nmos w=1.7u l=0.13u ng=1 $ falls with lead's rise at the pulse
Xlead_neut_p lead_neut lead_comp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ weak: rises with lead's slow reset
Xtrail_neut_n trail_neut trail_true gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 $ weak: falls with trail's slow reset
Xtrail_neut_p trail_neut trail_true vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ rises with trail's fall at the pulse's end
Xlead_cancel inj_n lead_neut cap_cmim w=3.42u l=3.42u $ 18.5 fF: the lead reset's charge on inj_n
Xtrail_cancel inj_n trail_neut cap_cmim w=1.96u l=1.96u $ 6.1 fF: the trail reset's charge on inj_n

* output alignment
Xkeep_p_n inj_p inj_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 $ cross-coupled pair pulls the two crossings together
Xkeep_p_p inj_p inj_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ p/n 2
Xkeep_n_n inj_n inj_p gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 $ as keep_p
Xkeep_n_p inj_n inj_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ p/n 2

* sampler clock: the reference edge, gated, through the dly trim, then a pulse
* The trim works on an edge, not on the pulse: 127 units on one node would swallow a
* 50 ps pulse. Its steps are about 0.79 ps at fast, 1.26 ps at tt and 1.93 ps at slow.
Xtrim_n trim_a ref_n trim_stack gnd sg13_lv_nmos w=2u l=0.13u ng=1 $ nand with inj_en: only resets the node
Xtrim_en_n trim_stack inj_en gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 $ series pull-down
Xtrim_p trim_a ref_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ sets the step with the unit capacitor: a step of at most 2 ps at slow
Xtrim_en_p trim_a inj_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds the trim high, samp_clk low, when off
Xtrim_c0 trim_a trim_b0 cap_cmim w=1.4u l=1.4u $ 3.1 fF unit
Xtrim_s0 trim_b0 dly0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch width with the bit: one RC for every bit
Xtrim_c1 trim_a trim_b1 cap_cmim w=1.98u l=1.98u $ two units
Xtrim_s1 trim_b1 dly1 gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 $ twice s0
Xtrim_c2 trim_a trim_b2 cap_cmim w=2.8u l=2.8u $ four units
Xtrim_s2 trim_b2 dly2 gnd gnd sg13_lv_nmos w=1.2u l=0.13u ng=1 $ twice s1
Xtrim_c3 trim_a trim_b3 cap_cmim w=3.96u l=3.96u $ eight units
Xtrim_s3 trim_b3 dly3 gnd gnd sg13_lv_nmos w=2.4u l=0.13u ng=1 $ twice s2
Xtrim_c4 trim_a trim_b4 cap_cmim w=5.6u l=5.6u $ 16 units
Xtrim_s4 trim_b4 dly4 gnd gnd sg13_lv_nmos w=4.8u l=0.13u ng=2 $ twice s3
Xtrim_c5 trim_a trim_b5 cap_cmim w=7.92u l=7.92u $ 32 units
Xtrim_s5 trim_b5 dly5 gnd gnd sg13_lv_nmos w=9.6u l=0.13u ng=4 $ twice s4
Xtrim_c6 trim_a trim_b6 cap_cmim w=11.2u l=11.2u $ 64 units
Xtrim_s6 trim_b6 dly6 gnd gnd sg13_lv_nmos w=19.2u l=0.13u ng=8 $ twice s5
Xsquare2_n trim_sq trim_a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 $ squares the trimmed ramp
Xsquare2_p trim_sq trim_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ p/n 2
Xlate_n trim_late trim_sq gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ only resets the pulse's end
Xlate_p trim_late trim_sq vdd vdd sg13_lv_pmos w=0.5u l=0.35u ng=1 $ weak and long: sets the pulse width
Xlate_c trim_late gnd cap_cmim w=1.8u l=1.8u $ 5 fF: about 175 ps wide at tt
Xclock_p1 clock_mid trim_sq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ series pull-up of the nor
Xclock_p2 clock_pulse trim_late clock_mid vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ series pull-up
Xclock_n1 clock_pulse trim_sq gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 $ parallel pull-down
Xclock_n2 clock_pulse trim_late gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 $ ends the pulse
Xclock1_n clock_pulse_n clock_pulse gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the nor
Xclock1_p clock_pulse_n clock_pulse vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ p/n 2
Xclock2_n samp_clk clock_pulse_n gnd gnd sg13_lv_nmos w=2.5u l=0.13u ng=1 $ sampler clock gates plus wire
Xclock2_p samp_clk clock_pulse_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ p/n 3.2: a fast sampling edge
.ends refbuf
