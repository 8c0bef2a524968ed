* lpf: acquisition loop filter, rppd and cap_cmim

.subckt lpf vctl vc1 gnd

* series resistor
* w=1u l=29.3u: 7.6 kohm, sets the zero with C1
XR1 vctl vc1 gnd rppd w=1u l=29.3u

* integrating capacitor
* 16 x 58.4u square: 82 pF, each plate within 70 um
XC1_1 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_2 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_3 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_4 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_5 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_6 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_7 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_8 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_9 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_10 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_11 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_12 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_13 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_14 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_15 vc1 gnd cap_cmim w=58.4u l=58.4u
XC1_16 vc1 gnd cap_cmim w=58.4u l=58.4u

* ripple capacitor
* 60.5u square: 5.5 pF, puts the pole at 4 MHz with R1
XC2 vctl gnd cap_cmim w=60.5u l=60.5u

.ends lpf
