* cp: charge pump for acquisition and tracking

* Every pump's current is always steered, to its output or to a dump node, so
* that its bottom device never changes state. The acquisition pumps steer with
* rail switches between the bottom device and cascodes on the quiet bias lines,
* so switching draws no charge from those lines.

.subckt cp_acq_source out dump in enable preset_n bias_p cascode_p vdd gnd units=1

* gating, with both switches on through each edge
XGATE on_n in enable preset_n vdd gnd sg13g2_nand3_1
XON on on_n vdd gnd sg13g2_inv_1
XLATE late on vdd gnd sg13g2_buf_1
XOUTGATE out_gate on late vdd gnd sg13g2_nor2_1
XDUMPGATE dump_gate on late vdd gnd sg13g2_and2_1
XOUTDUMMY out_dummy out_gate vdd gnd sg13g2_inv_1
XDUMPDUMMY dump_dummy dump_gate vdd gnd sg13g2_inv_1

* current source
* 4u/1u bottom: 1.25 uA per unit, near weak inversion for headroom
XBOTTOM mid bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m={units}

* steering switches
* 1u/0.13u per unit: a few mV of drop
* 0.5u/0.13u dummies: cancel the switches' gate charge on the cascode sources
XSWOUT out_source out_gate mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={units}
XSWDUMP dump_source dump_gate mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={units}
XDUMMYOUT out_source out_dummy out_source vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m={units}
XDUMMYDUMP dump_source dump_dummy dump_source vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m={units}

* cascodes
* 2u/0.3u: same density as the bias cascode
XOUT out cascode_p out_source vdd sg13_lv_pmos w=2u l=0.3u ng=1 m={units}
XDUMP dump cascode_p dump_source vdd sg13_lv_pmos w=2u l=0.3u ng=1 m={units}

.ends cp_acq_source

.subckt cp_acq_sink out dump in enable preset_n bias_n cascode_n vdd gnd units=1

* gating, with both switches on through each edge
XGATE on_n in enable preset_n vdd gnd sg13g2_nand3_1
XON on on_n vdd gnd sg13g2_inv_1
XLATE late on vdd gnd sg13g2_buf_1
XOUTGATE out_gate on late vdd gnd sg13g2_or2_1
XDUMPGATE dump_gate on late vdd gnd sg13g2_nand2_1
XOUTDUMMY out_dummy out_gate vdd gnd sg13g2_inv_1
XDUMPDUMMY dump_dummy dump_gate vdd gnd sg13g2_inv_1

* current sink
* 1u/1u bottom: 1.25 uA per unit
XBOTTOM mid bias_n gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m={units}

* steering switches
* 0.5u/0.13u per unit: a few mV of drop
* 0.25u/0.13u dummies: cancel the switches' gate charge on the cascode sources
XSWOUT out_source out_gate mid gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m={units}
XSWDUMP dump_source dump_gate mid gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m={units}
XDUMMYOUT out_source out_dummy out_source gnd sg13_lv_nmos w=0.25u l=0.13u ng=1 m={units}
XDUMMYDUMP dump_source dump_dummy dump_source gnd sg13_lv_nmos w=0.25u l=0.13u ng=1 m={units}

* cascodes
* 1u/0.5u: same density as the bias cascode
XOUT out cascode_n out_source gnd sg13_lv_nmos w=1u l=0.5u ng=1 m={units}
XDUMP dump cascode_n dump_source gnd sg13_lv_nmos w=1u l=0.5u ng=1 m={units}

.ends cp_acq_sink

* The tracking pumps switch the cascode gates and dump into a follower of vc1,
* so that the node under both cascodes sits at one voltage in either state. The
* gates take their on-level from followers, because their charge at 150 MHz
* would pull the bias lines off by tens of millivolts.

.subckt cp_trk_source out dump in enable preset_n bias_p drive_p vdd gnd units=1

* gating
XGATE on_n in enable preset_n vdd gnd sg13g2_nand3_1
XON on on_n vdd gnd sg13g2_inv_1

* current source
* 4u/1u bottom: 1.25 uA per unit, near weak inversion for headroom
* 1u/0.13u always on: the drop of the bias stack's switch
XBOTTOM bottom_drain bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m={units}
XSERIES mid gnd bottom_drain vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={units}

* steering cascodes
* 2u/0.3u: same density as the bias cascode
XOUT out gate mid vdd sg13_lv_pmos w=2u l=0.3u ng=1 m={units}
XDUMP dump dump_gate mid vdd sg13_lv_pmos w=2u l=0.3u ng=1 m={units}

* output cascode gate: drive_p when on, vdd when off
* 1u and 2u pass pair: settles the cascode gate within the pulse
* 1u pull-up: its turn-off edge balances the sink's charge per pulse
XGATEN gate on drive_p gnd sg13_lv_nmos w=1u l=0.13u ng=1
XGATEP gate on_n drive_p vdd sg13_lv_pmos w=2u l=0.13u ng=1
XGATEOFF gate on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* dump cascode gate: the complement
* 1u pull-up: as the output gate's
XDUMPN dump_gate on_n drive_p gnd sg13_lv_nmos w=1u l=0.13u ng=1
XDUMPP dump_gate on drive_p vdd sg13_lv_pmos w=2u l=0.13u ng=1
XDUMPOFF dump_gate on_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends cp_trk_source

.subckt cp_trk_sink out dump in enable preset_n bias_n drive_n vdd gnd units=1

* gating
XGATE on_n in enable preset_n vdd gnd sg13g2_nand3_1
XON on on_n vdd gnd sg13g2_inv_1

* current sink
* 1u/1u bottom: 1.25 uA per unit, small drain for little mid-node charge
* 0.5u/0.13u always on: the drop of the bias stack's switch
XBOTTOM bottom_drain bias_n gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m={units}
XSERIES mid vdd bottom_drain gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m={units}

* steering cascodes
* 1u/0.5u: same density as the bias cascode
XOUT out gate mid gnd sg13_lv_nmos w=1u l=0.5u ng=1 m={units}
XDUMP dump dump_gate mid gnd sg13_lv_nmos w=1u l=0.5u ng=1 m={units}

* output cascode gate: drive_n when on, gnd when off
* 1u and 2u pass pair: settles the cascode gate within the pulse
* 4u pull-down: its turn-off edge balances the source's charge per pulse
XGATEN gate on drive_n gnd sg13_lv_nmos w=1u l=0.13u ng=1
XGATEP gate on_n drive_n vdd sg13_lv_pmos w=2u l=0.13u ng=1
XGATEOFF gate on_n gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1

* dump cascode gate: the complement
* 1u pull-down: the dump edges need no balance
XDUMPN dump_gate on_n drive_n gnd sg13_lv_nmos w=1u l=0.13u ng=1
XDUMPP dump_gate on drive_n vdd sg13_lv_pmos w=2u l=0.13u ng=1
XDUMPOFF dump_gate on gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1

.ends cp_trk_sink

.subckt cp up dn trk_up trk_dn pfd_en trk_en preset vmid vctl vc1 icp_ref vdd gnd

* reference copy
* 2u/2u: the icp_ref unit, 10 uA
XCOPY cascode_p icp_ref gnd gnd sg13_lv_nmos w=2u l=2u ng=1

* pmos bias, 8 units
* 4u/1u, 1u/0.13u, 2u/0.3u: eight units of the pumps' bottom, switch, cascode
* rppd 0.5u/35u: about 18 kohm, puts the bottom drains 0.16 V from the rail
XPBOTTOM p_mid bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
XPSWITCH p_source gnd p_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8
XPCASCODE bias_p cascode_p p_source vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=8
XPRES bias_p cascode_p gnd rppd w=0.5u l=35u

* nmos bias, 8 units fed by 8 pmos units
* 4u/1u, 1u/0.13u, 2u/0.3u: eight pmos units, as above
* 1u/1u, 0.5u/0.13u, 1u/0.5u: eight units of the sinks' bottom, switch, cascode
* rppd 0.5u/35u: about 18 kohm, puts the bottom drains 0.16 V from the rail
XFBOTTOM f_mid bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=8
XFSWITCH f_source gnd f_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8
XFCASCODE cascode_n cascode_p f_source vdd sg13_lv_pmos w=2u l=0.3u ng=1 m=8
XNRES cascode_n bias_n gnd rppd w=0.5u l=35u
XNCASCODE bias_n cascode_n n_source gnd sg13_lv_nmos w=1u l=0.5u ng=1 m=8
XNSWITCH n_source vdd n_mid gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8
XNBOTTOM n_mid bias_n gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=8

* bias decoupling
* 36u square: 2 pF on each line
XCBP bias_p vdd cap_cmim w=36u l=36u
XCCP cascode_p vdd cap_cmim w=36u l=36u
XCBN bias_n gnd cap_cmim w=36u l=36u
XCCN cascode_n gnd cap_cmim w=36u l=36u

* follower for the pmos cascode on-level, nmos input
* 16 units tail: 20 uA, well above the tracking gates' charge current
* 4u/1u pair and 4u/1u mirror: low offset at weak inversion
XPTAIL p_tail bias_n gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=16
XPIN p_load cascode_p p_tail gnd sg13_lv_nmos w=4u l=1u ng=1
XPFB drive_p drive_p p_tail gnd sg13_lv_nmos w=4u l=1u ng=1
XPLOAD p_load p_load vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XPMIRROR drive_p p_load vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* follower for the nmos cascode on-level, pmos input
* 16 units tail: 20 uA, well above the tracking gates' charge current
* 8u/1u pair and 2u/1u mirror: low offset at weak inversion
XNTAIL n_tail bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=16
XNIN n_load cascode_n n_tail vdd sg13_lv_pmos w=8u l=1u ng=1
XNFB drive_n drive_n n_tail vdd sg13_lv_pmos w=8u l=1u ng=1
XNLOAD n_load n_load gnd gnd sg13_lv_nmos w=2u l=1u ng=1
XNMIRROR drive_n n_load gnd gnd sg13_lv_nmos w=2u l=1u ng=1

* on-level decoupling
* 36u square: 2 pF, the followers' dominant pole
XCDP drive_p vdd cap_cmim w=36u l=36u
XCDN drive_n gnd cap_cmim w=36u l=36u

* dump node
* 16u/2u and 1u/2u diodes: hold the node near 0.5 V with a few uA
XDUMPHIGH dump dump vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XDUMPLOW dump dump gnd gnd sg13_lv_nmos w=1u l=2u ng=1

* follower of vc1 for the tracking dump node, both input pairs
* 2 units per tail: 2.5 uA
* 2u/1u and 4u/1u pairs, 1u/1u and 4u/1u mirrors: offset under 50 mV
XTNTAIL tn_tail bias_n gnd gnd sg13_lv_nmos w=1u l=1u ng=1 m=2
XTNIN tn_load vc1 tn_tail gnd sg13_lv_nmos w=2u l=1u ng=1
XTNFB track_dump track_dump tn_tail gnd sg13_lv_nmos w=2u l=1u ng=1
XTNLOAD tn_load tn_load vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XTNMIRROR track_dump tn_load vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XTPTAIL tp_tail bias_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2
XTPIN tp_load vc1 tp_tail vdd sg13_lv_pmos w=4u l=1u ng=1
XTPFB track_dump track_dump tp_tail vdd sg13_lv_pmos w=4u l=1u ng=1
XTPLOAD tp_load tp_load gnd gnd sg13_lv_nmos w=1u l=1u ng=1
XTPMIRROR track_dump tp_load gnd gnd sg13_lv_nmos w=1u l=1u ng=1

* tracking dump decoupling
* 26u square: 1 pF, takes a pulse's charge with a few mV
XCTD track_dump gnd cap_cmim w=26u l=26u

* preset logic
XPRESETN preset_n preset vdd gnd sg13g2_inv_1
XPRESETON preset_on preset_n vdd gnd sg13g2_inv_1

* acquisition pumps onto vctl
* 24 units: 30 uA
XACQUP vctl dump up pfd_en preset_n bias_p cascode_p vdd gnd cp_acq_source units=24
XACQDN vctl dump dn pfd_en preset_n bias_n cascode_n vdd gnd cp_acq_sink units=24

* tracking pumps onto vc1
* 3 units: 3.75 uA, an eighth of acquisition
XTRKUP vc1 track_dump trk_up trk_en preset_n bias_p drive_p vdd gnd cp_trk_source units=3
XTRKDN vc1 track_dump trk_dn trk_en preset_n bias_n drive_n vdd gnd cp_trk_sink units=3

* preset switches to vmid
* 4u nmos, 8u pmos: a few hundred ohms, small against vmid's 5 kohm
XVCTLN vctl preset_on vmid gnd sg13_lv_nmos w=4u l=0.13u ng=1
XVCTLP vctl preset_n vmid vdd sg13_lv_pmos w=8u l=0.13u ng=1
XVC1N vc1 preset_on vmid gnd sg13_lv_nmos w=4u l=0.13u ng=1
XVC1P vc1 preset_n vmid vdd sg13_lv_pmos w=8u l=0.13u ng=1

.ends cp
