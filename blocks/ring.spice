* ring: four-stage npn13G2 CML ring

* matched half of a pair
.subckt ring_quad c b e gnd
XQ1 c b e gnd npn13G2 Nx=1 $ four Nx=1 instances: four mismatch draws
XQ2 c b e gnd npn13G2 Nx=1 $ as XQ1
XQ3 c b e gnd npn13G2 Nx=1 $ as XQ1
XQ4 c b e gnd npn13G2 Nx=1 $ as XQ1
.ends ring_quad

* one tail with its injection switches
* Only the pulsed units pass the normal or the steer switch. The steer switch sends
* them to the stage's dump cascode, while the kept and tuning units always feed the
* pair, so the pulse steers a set share of the stage current. The balance switch
* never conducts. It copies the steer switch's load on the tail and on the idle
* cascode of the other output.
.subckt ring_tail normal steer on fixed tune casc e dump balance gnd pulsed_units=15 kept_units=1 tune_units=7 switch=6.6u keep=3.5u cascode=60u fingers=2
XMpulsed t fixed gnd gnd sg13_hv_nmos w=20u l=1u ng=1 m=pulsed_units $ copies of the V-to-I's wide unit: the share that the pulse steers
XMkept k fixed gnd gnd sg13_hv_nmos w=20u l=1u ng=1 m=kept_units $ wide unit copies: never steered
XMtune k tune gnd gnd sg13_hv_nmos w=20u l=1u ng=1 m=tune_units $ wide unit copies: share set by vctl
XMnormal a normal t gnd sg13_lv_nmos w=switch l=0.13u ng=fingers $ minimum length: fast, small gate load
XMsteer dump steer t gnd sg13_lv_nmos w=switch l=0.13u ng=fingers $ as XMnormal
XMbalance balance gnd t gnd sg13_lv_nmos w=switch l=0.13u ng=fingers $ as XMnormal, always off
XMkeep a on k gnd sg13_lv_nmos w=keep l=0.13u ng=fingers $ always on: same drop as XMnormal at its current
XMcasc e casc a gnd sg13_hv_nmos w=cascode l=0.45u ng=4 $ wide: its Vgs matches the bias replica's
* With the bias off no unit conducts and leakage alone sets k and a, which reached
* 1.94 V at fast. The bleed then draws about 1 uA through the cascode, which holds
* node a one threshold below casc, near 1 V at fast.
XRbleed k gnd gnd rhigh w=0.5u l=309u $ 1 Mohm: at most 0.6 uA while running
.ends ring_tail

* latch tail, never pulsed
.subckt ring_latch_tail on fixed tune casc e gnd kept_units=2 tune_units=7 keep=3u cascode=18u
XMkept k fixed gnd gnd sg13_hv_nmos w=20u l=1u ng=1 m=kept_units $ wide unit copies: fixed share
XMtune k tune gnd gnd sg13_hv_nmos w=20u l=1u ng=1 m=tune_units $ wide unit copies: share set by vctl
XMkeep a on k gnd sg13_lv_nmos w=keep l=0.13u ng=1 $ always on: the same drop as the switching tail's
XMcasc e casc a gnd sg13_hv_nmos w=cascode l=0.45u ng=2 $ as in ring_tail
XRbleed k gnd gnd rhigh w=0.5u l=309u $ as in ring_tail
.ends ring_latch_tail

* one band bit
* Each bleed is four segments because the kit puts half of a resistor's body
* capacitance at each end. The plate then sees only its own segment's share.
* The bleeds end on `bleed`, vdd / 16 above gnd. The ring's common-mode ripple takes
* an on bit's plates up to 50 mV below their mean, and with the mean at gnd the gate
* would see more than vdd.
.subckt ring_bit sp sn band bleed gnd side=1.96u switch=0.25u wire=0.5f
XCp sp bp cap_cmim w=side l=side $ 1.5 fF/um2, sized for binary steps with its plate load
XCn sn bn cap_cmim w=side l=side $ as XCp
Cwp bp gnd wire $ estimated bottom-plate and wire capacitance
Cwn bn gnd wire $ estimated bottom-plate and wire capacitance
XMswitch bp band bn gnd sg13_lv_nmos w=switch l=0.13u ng=1 $ width with the bit: same RC in every bit
XRp1 bp bp1 gnd rppd w=0.5u l=48u $ 25 kohm: four make the 100 kohm bleed
XRp2 bp1 bp2 gnd rppd w=0.5u l=48u $ as XRp1
XRp3 bp2 bp3 gnd rppd w=0.5u l=48u $ as XRp1
XRp4 bp3 bleed gnd rppd w=0.5u l=48u $ as XRp1
XRn1 bn bn1 gnd rppd w=0.5u l=48u $ as XRp1
XRn2 bn1 bn2 gnd rppd w=0.5u l=48u $ as XRp1
XRn3 bn2 bn3 gnd rppd w=0.5u l=48u $ as XRp1
XRn4 bn3 bleed gnd rppd w=0.5u l=48u $ as XRp1
.ends ring_bit

* one stage
.subckt ring_stage inp inn outp outn normal steer on ibias sw_bias cc_bias casc band4 band3 band2 band1 band0 vcc gnd pulsed=19

* loads and pairs
XRp vcc outp gnd rppd w=2u l=2.52u $ 357 ohm: at least 0.4 V swing with 32 units in every band
XRn vcc outn gnd rppd w=2u l=2.52u $ as XRp
XQsw_p outn inp esw gnd ring_quad
XQsw_n outp inn esw gnd ring_quad
XQcc_p outn outp ecc gnd ring_quad
XQcc_n outp outn ecc gnd ring_quad

* tails, 32 units: 23 fixed, 9 split by vctl
* The pulse steers `pulsed` of the switching pair's 22 fixed units (19 of 32, 0.59 of
* the stage current). Only a share above half makes s0 cross during a pulse on its
* low half-cycle, which is where the advance comes from. Switches keep 0.44 um a unit.
XTsw normal steer on ibias sw_bias casc esw dump balance gnd ring_tail pulsed_units={pulsed} kept_units={22-pulsed} tune_units=9
+ switch={0.44e-6*pulsed} keep={0.44e-6*(31-pulsed)} cascode=60u fingers=2 $ 50 uA a unit, up to 1.55 mA in all
XTcc on ibias cc_bias casc ecc gnd ring_latch_tail kept_units=1 tune_units=9 keep=3u cascode=18u $ carries up to 0.5 mA

* dump cascode into outn and its idle twin on outp
* The bleeds hold the idle cascode sources near 0.9 V. Left floating, they charge to
* about 1.25 V and put the lv switches beyond 1.2 V.
XMdump outn casc dump gnd sg13_hv_nmos w={1e-6*pulsed} l=0.45u ng=2 $ 1 um a pulsed unit: small load on the ring node
XMbalance outp casc balance gnd sg13_hv_nmos w={1e-6*pulsed} l=0.45u ng=2 $ load twin of XMdump
XRdump dump gnd gnd rhigh w=0.5u l=74u $ 200 kohm: about 4 uA through the idle cascode
XRbalance balance gnd gnd rhigh w=0.5u l=74u $ as XRdump

* band bank, code 31 slowest
* The plates' bleed level comes from `on`, which is vdd in every stage. The caps grew
* by 1.6 for the faster ring while the switches kept their widths: the switch junctions
* are most of an off bit's load, and band 0 runs 2.7% faster at slow for it.
XRbleed_top on bleed gnd rhigh w=0.5u l=76u $ 246 kohm: 4.6 uA from vdd
XRbleed_bottom bleed gnd gnd rhigh w=0.5u l=5u $ 16.5 kohm: bleed at vdd / 16, clear of the plates' 48 mV dip at slow
XCbleed bleed gnd cap_cmim w=10u l=10u $ 150 fF: holds bleed against the plates' ripple
XB4 outp outn band4 bleed gnd ring_bit side=8.46u switch=4u wire=2f $ 107 fF: code 31 holds 1.8 GHz at fast
XB3 outp outn band3 bleed gnd ring_bit side=6.10u switch=2u wire=1.5f $ 56 fF
XB2 outp outn band2 bleed gnd ring_bit side=4.43u switch=1u wire=1f $ 29 fF
XB1 outp outn band1 bleed gnd ring_bit side=3.28u switch=0.5u wire=0.7f $ 16 fF
XB0 outp outn band0 bleed gnd ring_bit side=2.48u switch=0.25u wire=0.5f $ 9.2 fF
Cwp outp gnd 10f $ estimated wire
Cwn outn gnd 10f $ estimated wire
.ends ring_stage

* tap load copy
* The emitter capacitor stands for what the real tap's follower drives. On two units
* its side was fitted at tt, band 4, on the tuning deck's frequency against the real
* sampler and divider: 3.3 um for a sampler input, 2.1 um for a divider input. The
* ring's own dummies run on a half-width unit, 25 uA, with the sides fitted at slow
* and tt, band 0, to the band deck's frequency with two-unit dummies: 1.95 and
* 1.24 um. The ring then ran within 0.005% of that frequency at slow and tt, and
* 0.07% faster at fast.
.subckt ring_tap inp inn bias vcc gnd side=3.3u units=2 unit=5u
XQp vcc inp ep gnd npn13G2 Nx=1 $ as the sampler's and divider's inputs
XQn vcc inn en gnd npn13G2 Nx=1 $ as XQp
XMp ep bias gnd gnd sg13_hv_nmos w=unit l=1u ng=1 m=units $ bias unit copies, or half-width ones for the dummies
XMn en bias gnd gnd sg13_hv_nmos w=unit l=1u ng=1 m=units $ as XMp
XCp ep gnd cap_cmim w=side l=side $ the latch or divider input behind the follower
XCn en gnd cap_cmim w=side l=side $ as XCp
.ends ring_tap

* fine control
* A rising vctl moves the pmos pair's current from cc_bias to sw_bias. Each stage
* copies both currents 4.5 times, so the sum in a stage stays constant.
.subckt ring_vtoi vctl ibias unit sw_bias cc_bias casc vcc vdd gnd
XMref pg ibias gnd gnd sg13_hv_nmos w=5u l=1u ng=1 $ one bias unit, 50 uA
XMpd pg pg vcc vcc sg13_hv_pmos w=20u l=1u ng=2 $ long: low flicker
XMpt tail pg vcc vcc sg13_hv_pmos w=40u l=1u ng=4 $ twice XMpd: 100 uA pair tail
XMa cc_bias vctl sa vcc sg13_hv_pmos w=20u l=1u ng=2 $ long: low flicker
XMb sw_bias vref sb vcc sg13_hv_pmos w=20u l=1u ng=2 $ as XMa
XRa sa tail gnd rppd w=0.5u l=6u $ 3.2 kohm: linear over vctl 0.3 to 0.9 V
XRb sb tail gnd rppd w=0.5u l=6u $ as XRa
XMda cc_bias cc_bias gnd gnd sg13_hv_nmos w=20u l=1u ng=1 m=2 $ two wide units: takes up to 100 uA
XMdb sw_bias sw_bias gnd gnd sg13_hv_nmos w=20u l=1u ng=1 m=2 $ as XMda

* fixed unit line
* Two fifths of the unit is the bias cell's PTAT current and the rest is two Vbe less
* one Vgs over an rppd, which falls with temperature and rises at the fast corner. The
* sum keeps the swing at 0.40 to 0.47 V at every corner, where the PTAT unit alone gave
* 0.35 V at fast. The tails' units are four times the bias cell's, so their knee comes
* at about 0.3 V at slow, which is what the lv switches above them leave.
XMpp unit pg vcc vcc sg13_hv_pmos w=8u l=1u ng=1 $ 0.4 of XMpd: 20 uA PTAT
XMps stack pg vcc vcc sg13_hv_pmos w=10u l=1u ng=1 $ 25 uA into the Vbe stack
XQs2 stack stack mid gnd npn13G2 Nx=1 $ upper Vbe
XQs1 mid mid gnd gnd npn13G2 Nx=1 $ lower Vbe
XMfol mirror stack vr gnd sg13_hv_nmos w=5u l=1u ng=1 $ follower: two Vbe less its Vgs on XRvr
XRvr vr gnd gnd rppd w=0.5u l=28u $ 14.6 kohm: about 30 uA at tt
XMpm mirror mirror vcc vcc sg13_hv_pmos w=10u l=1u ng=1 $ takes the follower's current
XMpo unit mirror vcc vcc sg13_hv_pmos w=10u l=1u ng=1 $ copy of XMpm into the unit line
XMunit unit unit gnd gnd sg13_hv_nmos w=20u l=1u ng=1 $ the tails' wide unit
XRv1 vdd vref gnd rppd w=0.5u l=40u $ 21 kohm: vref = vdd / 2
XRv2 vref gnd gnd rppd w=0.5u l=40u $ as XRv1

* cascode bias
* A replica at the cascodes' current density sits on one PTAT unit through an rppd,
* so the cascode sources sit near 0.5 V at tt, 0.7 V at slow and 0.36 V at fast,
* whatever vcc does.
XMpc casc pg vcc vcc sg13_hv_pmos w=20u l=1u ng=2 $ copy of XMpd: one bias unit
XMrc casc casc cs gnd sg13_hv_nmos w=3u l=0.45u ng=1 $ 17 uA/um, as the switching tail's cascode
XRcs cs gnd gnd rppd w=1u l=46u $ 12 kohm: 0.6 V at 50 uA
XCc casc gnd cap_cmim w=20u l=20u $ 0.6 pF: holds casc through the pulses
.ends ring_vtoi

.subckt ring inj_p inj_n band4 band3 band2 band1 band0 vctl ibias_ring s0p s1p s2p s3p s0n s1n s2n s3n vcc vdd gnd pulsed=19
XV vctl ibias_ring unit sw_bias cc_bias casc vcc vdd gnd ring_vtoi

* band lines
* The on switches' gates couple the plates' ripple back into the band lines, a few
* mV above vdd through a 1 kohm logic output. The capacitors hold the lines.
XCband4 band4 gnd cap_cmim w=20u l=20u $ 0.6 pF: 90 ohm at 3 GHz against the driver's 1 kohm
XCband3 band3 gnd cap_cmim w=20u l=20u $ as XCband4
XCband2 band2 gnd cap_cmim w=20u l=20u $ as XCband4
XCband1 band1 gnd cap_cmim w=20u l=20u $ as XCband4
XCband0 band0 gnd cap_cmim w=20u l=20u $ as XCband4

* s0's fixed units on their own line
* Each pulse drops s0's tail node by about 60 mV and pulls the pulsed units' gates down
* with it, since those units sit near triode there. On the shared unit line the dip was
* made up between pulses, which left the line about 60 uV high and every stage's tail
* with it, and the ring ran about 130 ppm fast between pulses at tt. Behind the resistor
* the dip stays on s0's own units, and the capacitor keeps it small.
XRinjected unit injected_unit gnd rppd w=0.5u l=4u $ 2.1 kohm: no DC current, only keeps the dip off the shared line
XCinjected injected_unit gnd cap_cmim w=65u l=65u $ 6.7 pF: at 3.4 pF the ring ran about 25 ppm further off between pulses at tt

* stages, one inversion from s3 to s0
* Only s0 is injected. The other stages hold the same switches idle.
XS0 s3n s3p s0p s0n inj_n inj_p vdd injected_unit sw_bias cc_bias casc band4 band3 band2 band1 band0 vcc gnd ring_stage pulsed={pulsed}
XS1 s0p s0n s1p s1n vdd gnd vdd unit sw_bias cc_bias casc band4 band3 band2 band1 band0 vcc gnd ring_stage pulsed={pulsed}
XS2 s1p s1n s2p s2n vdd gnd vdd unit sw_bias cc_bias casc band4 band3 band2 band1 band0 vcc gnd ring_stage pulsed={pulsed}
XS3 s2p s2n s3p s3n vdd gnd vdd unit sw_bias cc_bias casc band4 band3 band2 band1 band0 vcc gnd ring_stage pulsed={pulsed}

* dummy tap loads: a sampler and a divider load on every stage, with the sampler's
* timing latch on s3, its polarity latch on s1 and the divider on s2
XD0a s0p s0n ibias_ring vcc gnd ring_tap side=1.95u units=1 unit=2.5u $ sampler copy
XD0b s0p s0n ibias_ring vcc gnd ring_tap side=1.24u units=1 unit=2.5u $ divider copy
XD1 s1p s1n ibias_ring vcc gnd ring_tap side=1.24u units=1 unit=2.5u $ divider copy
XD2 s2p s2n ibias_ring vcc gnd ring_tap side=1.95u units=1 unit=2.5u $ sampler copy
XD3 s3p s3n ibias_ring vcc gnd ring_tap side=1.24u units=1 unit=2.5u $ divider copy
.ends ring
