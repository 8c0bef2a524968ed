* phbuf: CML-to-CMOS phase buffer
.subckt phbuf inp inn en out ibias_buf vcc vdd gnd

* enable
XMENP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum: static control
XMENN enb en gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ minimum: static control

* The tails take the bias line directly, so the front end is biased whether or not
* the buffer is enabled: a switched front end moved the ring by 1.9% as the buffers came on.
* input followers
XQFP vcc inp fp gnd npn13G2 Nx=1 $ Nx=1 alone: the ring sees one base
XQFN vcc inn fn gnd npn13G2 Nx=1 $ as XQFP
XMTP fp ibias_buf gnd gnd sg13_hv_nmos w=5u l=1u m=2 $ 2 units, 100 uA: slew above the ring's edge
XMTN fn ibias_buf gnd gnd sg13_hv_nmos w=5u l=1u m=2 $ as XMTP
* The pair's bases alone loaded the followers less than the earlier buffer's coupling
* capacitors did, and the ring ran 825 ppm faster with three such buffers at tt.
XCEP fp gnd cap_cmim w=1.37u l=1.37u $ 2.8 fF: brings the ring's frequency back to the earlier buffer's
XCEN fn gnd cap_cmim w=1.37u l=1.37u $ as XCEP

* differential pre-amplifier, DC-coupled on the followers
XQP1 cp fp e gnd npn13G2 Nx=1 $ 4 x Nx=1: matched pair, four area draws
XQP2 cp fp e gnd npn13G2 Nx=1 $ as XQP1
XQP3 cp fp e gnd npn13G2 Nx=1 $ as XQP1
XQP4 cp fp e gnd npn13G2 Nx=1 $ as XQP1
XQN1 cn fn e gnd npn13G2 Nx=1 $ as XQP1
XQN2 cn fn e gnd npn13G2 Nx=1 $ as XQP1
XQN3 cn fn e gnd npn13G2 Nx=1 $ as XQP1
XQN4 cn fn e gnd npn13G2 Nx=1 $ as XQP1
XMT e ibias_buf gnd gnd sg13_hv_nmos w=5u l=1u m=3 $ 3 units, 150 uA: 40 ps at the loads
XRE e gnd gnd rhigh w=0.5u l=94u $ 300 kohm: a DC path for e before the bias line comes up

* loads under a common drop. The pair's emitter dips by half the ring's swing at every
* crossing while the side turning on still sits at top, so the drop bounds Vce there at
* fast (cold, 2 Vbe high); at slow (hot) it sets how near the side that is on comes to
* saturation.
XRC vcc top gnd rppd w=1u l=12.35u $ 3.5 kohm: 0.52 V common drop, Vce up to 1.53 V at fast, down to 0.27 V at slow
* e dips at every crossing and takes current from both loads at once. The
* capacitor keeps that common step out of top.
XCT top vcc cap_cmim w=11.5u l=11.5u $ 200 fF: 0.7 ns with XRC, long against a crossing
XRLP top cp gnd rppd w=1u l=9.5u $ 2.67 kohm: 0.4 V swing
XRLN top cn gnd rppd w=1u l=9.5u $ as XRLP

* coupling into the 1.2 V domain, both sides
XCCP gcp cp cap_cmim w=5.2u l=5.2u $ 40 fF: about 0.75 of the swing reaches the gates
XCCN gcn cn cap_cmim w=5.2u l=5.2u $ as XCCP
XRFP xp gcp gnd rhigh w=0.5u l=31u $ 100 kohm: self-bias, 5 ns against the 600 MHz input
XRFN xn gcn gnd rhigh w=0.5u l=31u $ as XRFP

* self-biased input inverters
XMN1P xp gcp gnd gnd sg13_lv_nmos w=1u l=0.13u $ gain stage: trip at the input's mean
XMP1P xp gcp vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ 2.5 x XMN1P: trip near vdd / 2
XMN1N xn gcn gnd gnd sg13_lv_nmos w=1u l=0.13u $ as XMN1P
XMP1N xn gcn vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ as XMP1P

* regenerative stage
* The two sides switch together, so the common step that the pair's emitter puts on
* both loads at every crossing cancels, and the edge follows cp - cn.
XMN2P ya xp gnd gnd sg13_lv_nmos w=1u l=0.13u $ fan-out 1 from the input inverters
XMP2P ya xp vdd vdd sg13_lv_pmos w=2.3u l=0.13u $ 2.3 x XMN2P: ratio of the input inverters
XMN2N yb xn gnd gnd sg13_lv_nmos w=1u l=0.13u $ as XMN2P
XMP2N yb xn vdd vdd sg13_lv_pmos w=2.3u l=0.13u $ as XMP2P
XMNLA yb ya gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ weak: a strong pair left the operating point of the ring decks without a solution at fast
XMPLA yb ya vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ weak: as XMNLA
XMNLB ya yb gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as XMNLA
XMPLB ya yb vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ as XMPLA

* output stages, two after the regenerative pair so that a shift between nmos and
* pmos strength moves both edges alike
XMN3 z yb gnd gnd sg13_lv_nmos w=1.5u l=0.13u $ fan-out 3 into the output stage
XMP3 z yb vdd vdd sg13_lv_pmos w=2.8u l=0.13u $ 2.3 x XMN3
XMN3D gnd ya gnd gnd sg13_lv_nmos w=1.5u l=0.13u $ gate only: load twin of XMN3
XMP3D vdd ya vdd vdd sg13_lv_pmos w=2.8u l=0.13u $ gate only: load twin of XMP3
XMN4 out z gnd gnd sg13_lv_nmos w=3u l=0.13u $ 50 fF load, equal rise and fall delay
XMP4A out z vdd vdd sg13_lv_pmos w=2.8u l=0.13u $ 3 x 2.8u: three length draws for the rising edge
XMP4B out z vdd vdd sg13_lv_pmos w=2.8u l=0.13u $ as XMP4A
XMP4C out z vdd vdd sg13_lv_pmos w=2.8u l=0.13u $ as XMP4A

* disable clamps
XMCGP gcp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ small: holds out low
XMCGN gcn enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ small: holds out low
.ends phbuf
