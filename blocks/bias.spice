* bias: delta-Vbe/R reference currents, bias lines and vmid

.subckt bias en ibias_ring ibias_div ibias_buf ibias_smp icp_ref vmid vcc vdd gnd

* enable, 1.2 V side
Xinv en_n en vdd gnd sg13g2_inv_1 $ kit cell

* enable level shifter to vcc
XMshift_a enable_hv_n en gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 $ wins over the pmos at vdd 1.14 V
XMshift_b enable_hv en_n gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 $ same as its pair
XMlatch_a enable_hv_n enable_hv vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 $ weak latch
XMlatch_b enable_hv enable_hv_n vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 $ weak latch

* delta-Vbe core, 10 uA a branch
XMtop_a cascode pgate vcc vcc sg13_hv_pmos w=4u l=2u ng=1 $ unit, 10 uA: long for matching
XMtop_b pgate pgate vcc vcc sg13_hv_pmos w=4u l=2u ng=1 $ unit, 10 uA: long for matching
XMcascode_a cascode cascode base gnd sg13_hv_nmos w=4u l=1u ng=1 $ sets the cascode gate one Vgs above Vbe
XMcascode_b pgate cascode collector gnd sg13_hv_nmos w=4u l=1u ng=1 $ holds the x8 collector at Vbe
XQunit base base gnd gnd npn13G2 Nx=1 $ x1 diode
XQratio1 collector base emitter gnd npn13G2 Nx=1 $ x8: eight instances, eight draws
XQratio2 collector base emitter gnd npn13G2 Nx=1 $ x8
XQratio3 collector base emitter gnd npn13G2 Nx=1 $ x8
XQratio4 collector base emitter gnd npn13G2 Nx=1 $ x8
XQratio5 collector base emitter gnd npn13G2 Nx=1 $ x8
XQratio6 collector base emitter gnd npn13G2 Nx=1 $ x8
XQratio7 collector base emitter gnd npn13G2 Nx=1 $ x8
XQratio8 collector base emitter gnd npn13G2 Nx=1 $ x8
XRptat emitter gnd gnd rppd w=2u l=43.3u $ 5.6 kohm: 55 mV over 10 uA, 50 uA at the lines

* start-up
* While the core is off, the kick node is pulled up and the kick device drains the
* mirror gate into the unit base. A double replica of the unit stack pulls the kick
* node down to about Vbe once the core carries a few uA, which leaves the kick device
* at zero Vgs.
XMpull kick enable_hv_n vcc vcc sg13_hv_pmos w=0.5u l=5u ng=1 $ 3 to 7 uA pull-up
XMkick pgate kick base gnd sg13_hv_nmos w=1u l=1u ng=1 $ tens of uA while it acts
XMsense kick cascode replica gnd sg13_hv_nmos w=4u l=1u ng=1 m=2 $ two copies of the cascode device
XQsense1 replica replica gnd gnd npn13G2 Nx=1 $ two copies of the x1 diode
XQsense2 replica replica gnd gnd npn13G2 Nx=1 $ second copy

* off state
XMoff_gate pgate enable_hv vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 $ mirror gate to vcc
XMoff_cascode cascode en_n gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 $ pull-down
XMoff_collector collector en_n gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 $ keeps Vce of the x8 below 1.6 V
XMoff_kick kick en_n gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 $ pull-down

* hv bias lines, 50 uA each
XMring ibias_ring pgate vcc vcc sg13_hv_pmos w=4u l=2u ng=1 m=5 $ 5 units
XDring ibias_ring ibias_ring gnd gnd sg13_hv_nmos w=5u l=1u ng=1 $ line unit
XMoff_ring ibias_ring en_n gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 $ pull-down
XMdiv ibias_div pgate vcc vcc sg13_hv_pmos w=4u l=2u ng=1 m=5 $ 5 units
XDdiv ibias_div ibias_div gnd gnd sg13_hv_nmos w=5u l=1u ng=1 $ line unit
XMoff_div ibias_div en_n gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 $ pull-down
XMbuf ibias_buf pgate vcc vcc sg13_hv_pmos w=4u l=2u ng=1 m=5 $ 5 units
XDbuf ibias_buf ibias_buf gnd gnd sg13_hv_nmos w=5u l=1u ng=1 $ line unit
XMoff_buf ibias_buf en_n gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 $ pull-down
XMsmp ibias_smp pgate vcc vcc sg13_hv_pmos w=4u l=2u ng=1 m=5 $ 5 units
XDsmp ibias_smp ibias_smp gnd gnd sg13_hv_nmos w=5u l=1u ng=1 $ line unit
XMoff_smp ibias_smp en_n gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 $ pull-down

* charge-pump reference, 10 uA
XMcp icp_ref pgate vcc vcc sg13_hv_pmos w=4u l=2u ng=1 $ 1 unit
XDcp icp_ref icp_ref gnd gnd sg13_lv_nmos w=2u l=2u ng=1 $ line unit, about 0.5 V
XMoff_cp icp_ref en_n gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 $ pull-down

* vmid divider of vdd
XMvmid divider_top en_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 $ about 130 ohm
XRvmid_top divider_top vmid gnd rppd w=0.5u l=14.75u $ 8 kohm less the switch
XRvmid_bottom vmid gnd gnd rppd w=0.5u l=15u $ 8 kohm, matched pair
XCvmid vmid gnd cap_cmim w=25u l=25u $ 0.9 pF against switching kicks

.ends bias
