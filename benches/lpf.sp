* lpf: filter values and acquisition loop gain
.include header.spice
.include cells.spice

.param icp = 31u
.param divide = 16
.csparam icp = {icp}
.csparam divide = {divide}

Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}

* The ring's vctl input is not yet a block here. Its stand-in is an hv pmos
* gate (w=20u l=1u) with source, drain and bulk at vcc.

* loop filter impedance, driven from a pump current
* Rz only gives vctl a DC path for the operating point.
Iz 0 vctl_z dc 0 ac 1
Rz vctl_z 0 1g
Xz vctl_z vc1_z 0 lpf
XMz vcc vctl_z vcc vcc sg13_hv_pmos w=20u l=1u ng=1

* series resistance at 0.6 V
Vrt vctl_r 0 0.65
Vrb vc1_r 0 0.55
Xr vctl_r vc1_r 0 lpf

* capacitances at 0.6 V
Vc2 vctl_c 0 dc 0.6 ac 1
Vc1 vc1_c 0 dc 0.6 ac 1
Vring vring_c 0 dc 0.6 ac 1
Xc vctl_c vc1_c 0 lpf
XMc vcc vring_c vcc vcc sg13_hv_pmos w=20u l=1u ng=1

.control
op
let r1 = 0.1 / i(Vrb)
print r1

ac lin 1 100k 100k
let c1 = imag(-i(Vc1)) / (2 * pi * 100e3)
let c2 = imag(-i(Vc2)) / (2 * pi * 100e3)
let cring = imag(-i(Vring)) / (2 * pi * 100e3)
let c1_pf = c1 * 1e12
let c2_pf = c2 * 1e12
let cring_pf = cring * 1e12
let r1 = op1.r1
let zero_khz = 1e-3 / (2 * pi * r1 * c1)
let pole_mhz = 1e-6 * (c1 + c2 + cring) / (2 * pi * r1 * c1 * (c2 + cring))
print c1_pf c2_pf cring_pf zero_khz pole_mhz

* open loop gain: icp Z(s) K_ring / (s N), a linear calculation
* icp is the acquisition current of the cp bench at tt.
ac dec 200 10k 100meg
let s = j(2 * pi * frequency)
let gain_0p5 = icp * v(vctl_z) * 0.5e9 / (s * divide)
let gain_0p75 = icp * v(vctl_z) * 0.75e9 / (s * divide)
let gain_1p0 = icp * v(vctl_z) * 1.0e9 / (s * divide)
let mag_0p5 = mag(gain_0p5)
let mag_0p75 = mag(gain_0p75)
let mag_1p0 = mag(gain_1p0)
let margin_0p5 = 180 + cph(gain_0p5) * 180 / pi
let margin_0p75 = 180 + cph(gain_0p75) * 180 / pi
let margin_1p0 = 180 + cph(gain_1p0) * 180 / pi
meas ac bandwidth_0p5 when mag_0p5=1
meas ac bandwidth_0p75 when mag_0p75=1
meas ac bandwidth_1p0 when mag_1p0=1
meas ac phase_margin_0p5 find margin_0p5 when mag_0p5=1
meas ac phase_margin_0p75 find margin_0p75 when mag_0p75=1
meas ac phase_margin_1p0 find margin_1p0 when mag_1p0=1
.endc
.end
