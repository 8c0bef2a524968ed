* ring_gate: gate load of inj_p and inj_n, outside and during the pulse
.include header.spice
.include cells.spice

* supplies and the ring's bias line
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iring vcc ibias_ring 50u
XMring ibias_ring ibias_ring 0 0 sg13_hv_nmos w=5u l=1u ng=1

* band 7, mid vctl
vc vctl 0 0.6
vb4 band4 0 0
vb3 band3 0 0
vb2 band2 0 {vdd}
vb1 band1 0 {vdd}
vb0 band0 0 {vdd}

* the lines at their idle levels, each with a unit AC drive in turn
vp inj_p 0 dc 0 ac 1
vn inj_n 0 dc {vdd} ac 0

XR inj_p inj_n band4 band3 band2 band1 band0 vctl ibias_ring s0p s1p s2p s3p s0n s1n s2n s3n vcc vdd 0 ring

* The ring sits at its balanced operating point, where the switches see the same
* bias as in the running ring.
.control
op
let logic = v(vdd)
set logic = "$&logic"
ac lin 1 1g 1g
let idle_inj_p_ff = -imag(i(vp)) / (2 * pi * 1e9) * 1e15
print idle_inj_p_ff
alter vp ac = 0
alter vn ac = 1
ac lin 1 1g 1g
let idle_inj_n_ff = -imag(i(vn)) / (2 * pi * 1e9) * 1e15
print idle_inj_n_ff
alter vp dc = $logic
alter vn dc = 0
ac lin 1 1g 1g
let pulse_inj_n_ff = -imag(i(vn)) / (2 * pi * 1e9) * 1e15
print pulse_inj_n_ff
alter vp ac = 1
alter vn ac = 0
ac lin 1 1g 1g
let pulse_inj_p_ff = -imag(i(vp)) / (2 * pi * 1e9) * 1e15
print pulse_inj_p_ff
quit
.endc
.end
