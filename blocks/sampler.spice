* sampler: npn13G2 timing and polarity latches with CMOS early/late pulses

* master latch: about 85 uA tracking, 200 uA holding
.subckt sampler_master inp inn outp outn track hold lift ibias vcc vdd gnd
* a diode drop keeps the input pair's Vce under 1.6 V at fast whatever the tail current
XQT vcc vcc top gnd npn13G2 Nx=2 $ Nx=2: low re, drop nearly fixed from 85 to 200 uA
XRP top outp gnd rppd w=1u l=4.4u $ 1.2 kohm: 0.12 V tracking, 0.24 V holding
XRN top outn gnd rppd w=1u l=4.4u $ 1.2 kohm: 0.12 V tracking, 0.24 V holding

* input pair
XQP1 outn inp ein gnd npn13G2 Nx=1 $ 4 x Nx=1: matched pair, four draws
XQP2 outn inp ein gnd npn13G2 Nx=1 $ 4 x Nx=1: matched pair, four draws
XQP3 outn inp ein gnd npn13G2 Nx=1 $ 4 x Nx=1: matched pair, four draws
XQP4 outn inp ein gnd npn13G2 Nx=1 $ 4 x Nx=1: matched pair, four draws
XQN1 outp inn ein gnd npn13G2 Nx=1 $ 4 x Nx=1: matched pair, four draws
XQN2 outp inn ein gnd npn13G2 Nx=1 $ 4 x Nx=1: matched pair, four draws
XQN3 outp inn ein gnd npn13G2 Nx=1 $ 4 x Nx=1: matched pair, four draws
XQN4 outp inn ein gnd npn13G2 Nx=1 $ 4 x Nx=1: matched pair, four draws

* While the input pair is off its emitter node still follows the higher base and injects
* current; this pair, with swapped collectors and a matched emitter node, injects the opposite.
XQDP outp inp edummy gnd npn13G2 Nx=1 $ Nx=1: carries only the injected current
XQDN outn inn edummy gnd npn13G2 Nx=1 $ Nx=1: carries only the injected current
XMD edummy gnd gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2 $ copy of XIT, held off: same drain capacitance
XCD edummy gnd cap_cmim w=3.5u l=3.5u $ 18 fF: the six emitters this pair lacks

* cross-coupled pair
XQXP1 outn outp ex gnd npn13G2 Nx=1 $ 2 x Nx=1: 100 uA a side when holding
XQXP2 outn outp ex gnd npn13G2 Nx=1 $ 2 x Nx=1: 100 uA a side when holding
XQXN1 outp outn ex gnd npn13G2 Nx=1 $ 2 x Nx=1: 100 uA a side when holding
XQXN2 outp outn ex gnd npn13G2 Nx=1 $ 2 x Nx=1: 100 uA a side when holding

* tails over their clock switches
* The hv tails need about 1.16 V of gate at slow, so an hv switch with its gate at vdd
* left the hold tail at 0.11 V, deep in triode. The switches are lv devices at the
* bottom instead: their drains sit under an hv tail whose gate is the bias line, so
* they see no more than vdd, off or ramping.
XIT ein ibias track_tail gnd sg13_hv_nmos w=5u l=1u ng=1 m=2 $ 2 units: about 85 uA over the switch, saturated from 0.4 V
XMT track_tail track gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 $ 2 um: about 40 mV at slow, light clock load
* Opening XMT alone left the tracking current flowing for over 100 ps at slow while it
* charged the tail's source, so XMU lifts the source as the hold starts. A PMOS to vdd
* lifted it sooner, but clock_n's rise at the hold's end then kicked the source 30 mV
* above vdd at fast; the follower stops a threshold below vdd.
XMU vdd lift track_tail gnd sg13_lv_nmos w=2u l=0.13u ng=1 $ 2 um: turns the tail off within the clock edge
XIH ex ibias hold_tail gnd sg13_hv_nmos w=5u l=1u ng=1 m=5 $ 5 units: about 200 uA over the switch, saturated from 0.4 V
XMH hold_tail hold gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 $ 4 um: about 50 mV at slow, light clock load
.ends

* slave latch, about 125 uA
.subckt sampler_slave inp inn outp outn track hold ibias vcc gnd
* 0.35 V common drop sets the level shifter's hv pair below the 1.2 V domain
XRC vcc top gnd rppd w=1u l=10.6u $ 2.8 kohm: 0.35 V common drop
XRP top outp gnd rppd w=1u l=8.3u $ 2.2 kohm: 0.28 V swing for the level shifter
XRN top outn gnd rppd w=1u l=8.3u $ 2.2 kohm: 0.28 V swing for the level shifter
XCT top vcc cap_cmim w=8.2u l=8.2u $ 100 fF: steadies top while the tail changes pairs

* input pair
XQP outn inp ein gnd npn13G2 Nx=1 $ Nx=1: input is already full swing
XQN outp inn ein gnd npn13G2 Nx=1 $ Nx=1: input is already full swing
* While the master resolves, the held slave's outputs move by some 50 mV (sampler bench's
* deck at fast, schematic), and through the input pair's base-collector capacitance they
* pulled the master towards the last decision. These caps give each master output the
* same capacitance to both slave outputs.
XCKP inp outp cap_cmim w=1.14u l=1.14u $ 2.1 fF: about XQP's base-collector capacitance, to the other output
XCKN inn outn cap_cmim w=1.14u l=1.14u $ 2.1 fF: about XQN's base-collector capacitance, to the other output

* cross-coupled pair
XQXP outn outp ex gnd npn13G2 Nx=1 $ Nx=1: 125 uA when holding
XQXN outp outn ex gnd npn13G2 Nx=1 $ Nx=1: 125 uA when holding

* clock switches and tail
XMT ein track tail gnd sg13_hv_nmos w=5u l=0.45u ng=1 $ 5 um: same tail voltage as the master
XMH ex hold tail gnd sg13_hv_nmos w=5u l=0.45u ng=1 $ 5 um: same tail voltage as the master
XMI tail ibias gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=4 $ 4 units: about 125 uA
.ends

* CML to 1.2 V CMOS
.subckt sampler_level inp inn out out_n ibias vcc vdd gnd
* level shift; the collector drop keeps Vce under 1.6 V at fast
XRF vcc follow gnd rppd w=1u l=15.2u $ 4 kohm: 0.2 V below vcc at 50 uA
XCF follow vcc cap_cmim w=5.8u l=5.8u $ 50 fF: steadies the shared collector
XQP follow inp shp gnd npn13G2 Nx=1 $ Nx=1: follower on a half-unit tail
XQN follow inn shn gnd npn13G2 Nx=1 $ Nx=1: follower on a half-unit tail
XMP shp ibias gnd gnd sg13_hv_nmos w=2.5u l=1u ng=1 $ half a unit, 25 uA: drives only the pair's gate
XMN shn ibias gnd gnd sg13_hv_nmos w=2.5u l=1u ng=1 $ as XMP

* hv pair into an lv mirror
XMA mirror shp common gnd sg13_hv_nmos w=4u l=0.45u ng=1 $ 4 um: steers fully with the 0.28 V swing
XMB amp shn common gnd sg13_hv_nmos w=4u l=0.45u ng=1 $ 4 um: steers fully with the 0.28 V swing
XMC common ibias gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=3 $ 3 units: 150 uA from vdd for speed
* At slow a 3 um mirror took 0.77 V of gate, which left the hv pair about 0.13 V of drain
* and a decision that reached A after the window had opened (sampler bench's deck,
* schematic). At 8 um A rose early enough but fell later than at 5 um.
XMD mirror mirror vdd vdd sg13_lv_pmos w=5u l=0.26u ng=1 $ 5 um, 2 x Lmin: the pair's headroom at slow, rise and fall alike
XME amp mirror vdd vdd sg13_lv_pmos w=5u l=0.26u ng=1 $ as XMD

* squaring
XIA out_n amp vdd gnd sg13g2_inv_1 $ inv_1: light load on the mirror output
XIB out out_n vdd gnd sg13g2_inv_2 $ inv_2: drives the decision gates
.ends

.subckt sampler timed_p timed_n polar_p polar_n samp_clk trk_en early late early_level polarity ibias_smp vcc vdd gnd
* taps on the ring
* A one-unit follower slews into the master's input pair, and that pulled the ring
* 0.65% slower than a bare tap. At two units the ring sees about 11 um2 of cmim through
* each follower, which is what the ring's dummy copies carry.
XQTP vcc timed_p ftp gnd npn13G2 Nx=1 $ Nx=1: standard tap load
XQTN vcc timed_n ftn gnd npn13G2 Nx=1 $ Nx=1: standard tap load
XQPP vcc polar_p fpp gnd npn13G2 Nx=1 $ Nx=1: standard tap load
XQPN vcc polar_n fpn gnd npn13G2 Nx=1 $ Nx=1: standard tap load
XMTP ftp follow_bias gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2 $ two units: keeps up with the ring's edges into the latch inputs
XMTN ftn follow_bias gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2 $ as XMTP
XMPP fpp follow_bias gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2 $ as XMTP
XMPN fpn follow_bias gnd gnd sg13_hv_nmos w=5u l=1u ng=1 m=2 $ as XMTP

* the followers' own bias line
* The latches' clock switches kick ibias_smp at every sample, and the line made up the
* charge between samples, so the followers on s1 and s3 ran at another current there
* and the ring ran about 100 ppm fast between pulses in the whole deck's CAL state at
* tt. Behind the filter the followers see only the line's mean.
XRfollow ibias_smp follow_bias gnd rppd w=0.5u l=48u $ 25 kohm: with XCfollow a 50 ns filter, no DC current
XCfollow follow_bias gnd cap_cmim w=36u l=36u $ 2 pF

* clock: samp_clk rising sets a small latch, an RC ends the hold about 1 ns later at tt
* Gates here are skewed for a fast rising samp_clk edge; their other edges only end the hold.
XNS catch_n samp_clk gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 $ 3 um: sets the latch within the samp_clk pulse at slow
XNF catch_n catch keep gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 $ 1.5 um: holds the latch once samp_clk falls
XNK keep reset_n gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 $ 1.5 um: in series with XNF
XPS catch_mid samp_clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ 1.5 um: weak, keeps samp_clk load and threshold low
XPF catch_n catch catch_mid vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ 0.5 um: weak latch pull-up
XPK catch_n reset_n catch_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ 1 um: releases the latch at reset
* The feedback node drives nothing else: with the reset RC and the clock gates on it, it
* rose so slowly at slow that the latch hung near mid-rail and clock_n partly returned.
XIC catch catch_n vdd gnd sg13g2_inv_1 $ inv_1: latch feedback only
XID catch_drive catch_n vdd gnd sg13g2_inv_2 $ inv_2: reset RC, clock_n hold gates and slave delay
XRR catch_drive reset_rc gnd rppd w=0.5u l=22u $ 11.4 kohm with 50 fF: sets the hold length, long enough for the late slave
XCR reset_rc gnd cap_cmim w=5.8u l=5.8u $ 50 fF: sets the hold length
XIR1 reset_early_n reset_rc vdd gnd sg13g2_inv_1 $ inv_1: squares the RC ramp
XIR2 reset reset_early_n vdd gnd sg13g2_inv_1 $ inv_1: reset for the slave clocks
XIR3 reset_n reset vdd gnd sg13g2_inv_1 $ inv_1: later reset for the latch, after the slave

* master clocks, the track phase one gate from samp_clk
XPP clock catch_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ 6 um: fast rise into two hold switches
XNP clock catch_n gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 $ 1.5 um: only ends the hold
XNT clock_n samp_clk gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 $ 3 um: the sampling edge, one gate from samp_clk
XNC clock_n catch_drive gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 $ 1 um: keeps clock_n low through the hold
XPT clock_mid samp_clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ 1.5 um: light samp_clk load
XPC clock_n catch_drive clock_mid vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ 3 um: with XPT ends the hold
XIL lift clock_n vdd gnd sg13g2_inv_1 $ inv_1: a light copy of the hold clock for the tails' lifts

* slave clocks: inside the master's hold, overlapping so the slave tail never floats.
* The master is still settling for about 0.3 ns after samp_clk at tt; a slave that
* tracked from the start of the hold kicked the master's outputs through its input
* pair with the last decision, and the turn moved by 2.6 ps with the direction of
* approach. The slave now tracks only once the master has resolved.
XISL0 slave_drive_n catch_drive vdd gnd sg13g2_inv_1 $ inv_1: drives the slave delay RC
XRSL slave_drive_n slave_rc gnd rppd w=0.5u l=1.6u $ 1 kohm with 50 fF: slave tracks from about 0.45 ns after samp_clk at tt, 0.7 ns at slow
XCSL slave_rc gnd cap_cmim w=5.8u l=5.8u $ 50 fF: slave delay
XISL1 slave_late slave_rc vdd gnd sg13g2_inv_1 $ inv_1: squares the RC ramp
XISL2 slave_late_n slave_late vdd gnd sg13g2_inv_1 $ inv_1: drives the track gate
XISL3 slave_late_d slave_late_n vdd gnd sg13g2_inv_1 $ inv_1: one gate later, so the track switch is on before the hold switch turns off
XST slave_track slave_late_n reset vdd gnd sg13g2_nor2_2 $ nor2_2: four slave switch gates
XSH slave_hold slave_late_d reset_early_n vdd gnd sg13g2_nand2_2 $ nand2_2: four slave switch gates

CWN clock_n gnd 5f $ estimated wire
CWP clock gnd 5f $ estimated wire

* timing latch
XMA ftp ftn ap an clock_n clock lift ibias_smp vcc vdd gnd sampler_master
XSA ap an aqp aqn slave_track slave_hold ibias_smp vcc gnd sampler_slave
XLA aqp aqn a a_n ibias_smp vcc vdd gnd sampler_level

* polarity latch
XMB fpp fpn bp bn clock_n clock lift ibias_smp vcc vdd gnd sampler_master
XSB bp bn bqp bqn slave_track slave_hold ibias_smp vcc gnd sampler_slave
XLB bqp bqn b b_n ibias_smp vcc vdd gnd sampler_level
XPO polarity b_n vdd gnd sg13g2_inv_2 $ inv_2: drives the polarity port

* decision: d = a xor b, pass-gate muxes on b
XT1N d b_n a gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 0.5 um: pass gate into two gate loads
XT1P d b a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ 1 um: pass gate into two gate loads
XT2N d b a_n gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 0.5 um: pass gate into two gate loads
XT2P d b_n a_n vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ 1 um: pass gate into two gate loads
XT3N d_n b_n a_n gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 0.5 um: pass gate into two gate loads
XT3P d_n b a_n vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ 1 um: pass gate into two gate loads
XT4N d_n b a gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 0.5 um: pass gate into two gate loads
XT4P d_n b_n a vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ 1 um: pass gate into two gate loads

* one-shot: latch set by the clock, reset by the end of the window
XSR1 armed armed_n finish vdd gnd sg13g2_nor2_1 $ nor2_1: one-shot latch
XSR2 armed_n clock armed vdd gnd sg13g2_nor2_1 $ nor2_1: one-shot latch
XAD arm_drive armed_n vdd gnd sg13g2_inv_2 $ inv_2: drives the start RC
* about 1.2 ns start delay at tt, after the late slave's decision has reached the gates; two
* inverters square the RC ramp
XRS arm_drive start_rc gnd rppd w=0.5u l=16u $ 8.4 kohm with 100 fF: start delay
XCS start_rc gnd cap_cmim w=8.2u l=8.2u $ 100 fF: start delay
XIS1 start_n start_rc vdd gnd sg13g2_inv_1 $ inv_1: squares the RC ramp
XIS2 start start_n vdd gnd sg13g2_inv_2 $ inv_2: drives the width RC and the window gate
* 1 ns window
XRW start width_rc gnd rppd w=0.5u l=20u $ 10.5 kohm with 100 fF: 1 ns width
XCW width_rc gnd cap_cmim w=8.2u l=8.2u $ 100 fF: 1 ns width
XIW finish_n width_rc vdd gnd sg13g2_inv_1 $ inv_1: squares the RC ramp
XIF finish finish_n vdd gnd sg13g2_inv_1 $ inv_1: resets the one-shot latch
XWN window_n start finish_n trk_en vdd gnd sg13g2_nand3_1 $ nand3_1: window, gated by trk_en

* outputs
XOE early window_n d_n vdd gnd sg13g2_nor2_2 $ nor2_2: drives the pump input
XOL late window_n d vdd gnd sg13g2_nor2_2 $ nor2_2: drives the pump input
* The held decision goes to the logic for the whole reference cycle, also with trk_en
* low, where CAL reads it. The twin on d keeps the two mux outputs equally loaded.
XOD early_level d_n vdd gnd sg13g2_inv_2 $ inv_2: drives the logic's input and wire
XODT level_twin d vdd gnd sg13g2_inv_2 $ load twin of XOD, output unused
.ends
