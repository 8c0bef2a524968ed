* phbuf: CML-to-CMOS phase buffer
.subckt phbuf inp inn en out ibias_buf vcc vdd gnd

* enable
XMENP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum: static control
XMENN enb en gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ minimum: static control

* tail bias switch
* The pass device is long on purpose: the follower tails then turn on over
* tens of ns, so the emitter step coupled into the inverter inputs stays small.
XMBPS ibias_buf enb bias vdd sg13_lv_pmos w=0.15u l=4u $ long: slow tail turn-on, no DC from the line
XMBPD bias enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ small: discharges the tail gates only

* input followers
XQFP vcc inp fp gnd npn13G2 Nx=1 $ Nx=1 alone: its offset is DC and stops at the coupling capacitor
XQFN vcc inn fn gnd npn13G2 Nx=1 $ Nx=1 alone: as XQFP
XMTP fp bias gnd gnd sg13_hv_nmos w=5u l=1u m=2 $ 2 units, 100 uA: slew above the ring's edge
XMTN fn bias gnd gnd sg13_hv_nmos w=5u l=1u m=2 $ 2 units, 100 uA: as XMTP

* coupling into the 1.2 V domain
XCP gp fp cap_cmim w=8u l=8u $ 96 fF: about 0.8 of the swing reaches the gate
XCN gn fn cap_cmim w=8u l=8u $ 96 fF: as XCP
XRP o1p gp gnd rhigh w=0.5u l=20u $ 65 kohm rhigh: a fifth of rppd's parasitic for the value
XRN o1n gn gnd rhigh w=0.5u l=20u $ 65 kohm: as XRP

* self-biased input inverters
XMN1P o1p gp gnd gnd sg13_lv_nmos w=2u l=0.5u $ 1 um2: input pair area, matching
XMP1P1 o1p gp vdd vdd sg13_lv_pmos w=3u l=0.25u $ 2 x 0.75 um2: input pair area, trip point near vdd/2
XMP1P2 o1p gp vdd vdd sg13_lv_pmos w=3u l=0.25u $ as XMP1P1
XMN1N o1n gn gnd gnd sg13_lv_nmos w=2u l=0.5u $ as XMN1P
XMP1N1 o1n gn vdd vdd sg13_lv_pmos w=3u l=0.25u $ as XMP1P1
XMP1N2 o1n gn vdd vdd sg13_lv_pmos w=3u l=0.25u $ as XMP1P1

* second coupling
XC2P h2p o1p cap_cmim w=5u l=5u $ 37.5 fF: removes the first stage's trip-point offset
XC2N h2n o1n cap_cmim w=5u l=5u $ 37.5 fF: as XC2P
XR2P o2p h2p gnd rhigh w=0.5u l=20u $ 65 kohm: as XRP
XR2N o2n h2n gnd rhigh w=0.5u l=20u $ 65 kohm: as XRP

* self-biased second stage
XMN2P o2p h2p gnd gnd sg13_lv_nmos w=3u l=0.26u $ 2 x minimum length: matching at little speed cost
XMP2P1 o2p h2p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ 6 x 1.5u: six length draws, sets the duty cycle with XMN2P
XMP2P2 o2p h2p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP2P1
XMP2P3 o2p h2p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP2P1
XMP2P4 o2p h2p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP2P1
XMP2P5 o2p h2p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP2P1
XMP2P6 o2p h2p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP2P1
XMN2N o2n h2n gnd gnd sg13_lv_nmos w=3u l=0.26u $ as XMN2P
XMP2N1 o2n h2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP2P1
XMP2N2 o2n h2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP2N1
XMP2N3 o2n h2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP2N1
XMP2N4 o2n h2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP2N1
XMP2N5 o2n h2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP2N1
XMP2N6 o2n h2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP2N1

* cross-coupled pair
XMNXP o2n o2p gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ weak: keeps the halves complementary
XMPXP o2n o2p vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ weak: as XMNXP
XMNXN o2p o2n gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ weak: as XMNXP
XMPXN o2p o2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ weak: as XMNXP

* third stage
XMN3P1 o3p o2p gnd gnd sg13_lv_nmos w=2.25u l=0.26u $ 2 x 0.59 um2: matching
XMN3P2 o3p o2p gnd gnd sg13_lv_nmos w=2.25u l=0.26u $ as XMN3P1
XMP3P1 o3p o2p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ 6 x 1.5u: six length draws, drives the output stage
XMP3P2 o3p o2p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP3P1
XMP3P3 o3p o2p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP3P1
XMP3P4 o3p o2p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP3P1
XMP3P5 o3p o2p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP3P1
XMP3P6 o3p o2p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP3P1
XMN3N1 o3n o2n gnd gnd sg13_lv_nmos w=2.25u l=0.26u $ load twin of XMN3P1
XMN3N2 o3n o2n gnd gnd sg13_lv_nmos w=2.25u l=0.26u $ load twin of XMN3P1
XMP3N1 o3n o2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ load twin of XMP3P1
XMP3N2 o3n o2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP3N1
XMP3N3 o3n o2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP3N1
XMP3N4 o3n o2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP3N1
XMP3N5 o3n o2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP3N1
XMP3N6 o3n o2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP3N1

* output stage
XMN4P out o3p gnd gnd sg13_lv_nmos w=4.6u l=0.2u $ 50 fF load, equal rise and fall delay
XMP4P1 out o3p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ 6 x 1.5u: six length draws, 50 fF load
XMP4P2 out o3p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP4P1
XMP4P3 out o3p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP4P1
XMP4P4 out o3p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP4P1
XMP4P5 out o3p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP4P1
XMP4P6 out o3p vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMP4P1

* disable clamps, each node with one active and one dummy device
XMCGP gp enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ small: holds a static node
XMCGPD gp vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ dummy: load twin of XMCGN
XMCGN gn en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ small: holds a static node
XMCGND gn gnd gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ dummy: load twin of XMCGP
XMCHP h2p en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ small: holds out low
XMCHPD h2p gnd gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ dummy: load twin of XMCHN
XMCHN h2n enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ small: holds a static node
XMCHND h2n vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ dummy: load twin of XMCHP
.ends phbuf
