* ring_tune: free-running frequency at three vctl values, one band code
.include header.spice
.include cells.spice

.param band=0
.param stop=2n
.param step=6p
.param bit4={floor(band/16)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit0={band-2*floor(band/2)}

* supplies, the ring on its own sources
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccring vccring 0 {vcc}
vddring vddring 0 {vdd}

* bias lines, one unit each
iring vcc ibias_ring 50u
XMring ibias_ring ibias_ring 0 0 sg13_hv_nmos w=5u l=1u ng=1
ibuf vcc ibias_buf 50u
XMbuf ibias_buf ibias_buf 0 0 sg13_hv_nmos w=5u l=1u ng=1
ismp vcc ibias_smp 50u
XMsmp ibias_smp ibias_smp 0 0 sg13_hv_nmos w=5u l=1u ng=1
idiv vcc ibias_div 50u
XMdiv ibias_div ibias_div 0 0 sg13_hv_nmos w=5u l=1u ng=1

* control inputs
vctl vctl 0 0.3
vb4 band4 0 {bit4*vdd}
vb3 band3 0 {bit3*vdd}
vb2 band2 0 {bit2*vdd}
vb1 band1 0 {bit1*vdd}
vb0 band0 0 {bit0*vdd}

* injection idle, through the kit inverters
vpulse_p pulse_p 0 {vdd}
vpulse_n pulse_n 0 0
XIp inj_p pulse_p vdd 0 sg13g2_inv_4
XIn inj_n pulse_n vdd 0 sg13g2_inv_4

XR inj_p inj_n band4 band3 band2 band1 band0 vctl ibias_ring s0p s1p s2p s3p s0n s1n s2n s3n vccring vddring 0 ring

* phase buffers, two per stage, each with the ADC clock input and its wire
XP0 s0p s0n vdd ph0 ibias_buf vcc vdd 0 phbuf
XP1 s1p s1n vdd ph1 ibias_buf vcc vdd 0 phbuf
XP2 s2p s2n vdd ph2 ibias_buf vcc vdd 0 phbuf
XP3 s3p s3n vdd ph3 ibias_buf vcc vdd 0 phbuf
XP4 s0n s0p vdd ph4 ibias_buf vcc vdd 0 phbuf
XP5 s1n s1p vdd ph5 ibias_buf vcc vdd 0 phbuf
XP6 s2n s2p vdd ph6 ibias_buf vcc vdd 0 phbuf
XP7 s3n s3p vdd ph7 ibias_buf vcc vdd 0 phbuf
Cph0 ph0 0 50f
Cph1 ph1 0 50f
Cph2 ph2 0 50f
Cph3 ph3 0 50f
Cph4 ph4 0 50f
Cph5 ph5 0 50f
Cph6 ph6 0 50f
Cph7 ph7 0 50f

* sampler and divider tap stand-ins
XTs0 s0p s0n ibias_smp vcc 0 bench_tap
XTs2 s2p s2n ibias_smp vcc 0 bench_tap
XTd2 s2p s2n ibias_div vcc 0 bench_tap

.subckt bench_tap inp inn bias vcc gnd
XQp vcc inp ep gnd npn13G2 Nx=1
XQn vcc inn en gnd npn13G2 Nx=1
XMp ep bias gnd gnd sg13_hv_nmos w=5u l=1u ng=1
XMn en bias gnd gnd sg13_hv_nmos w=5u l=1u ng=1
.ends bench_tap

* start-up kick
ikick s0p 0 pulse(0 300u 20p 20p 20p 100p)

.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
op
let dummy_tails = @n.xr.xd0.xmp.nsg13_hv_nmos[ids] + @n.xr.xd0.xmn.nsg13_hv_nmos[ids]
let dummy_tails = dummy_tails + @n.xr.xd1a.xmp.nsg13_hv_nmos[ids] + @n.xr.xd1a.xmn.nsg13_hv_nmos[ids]
let dummy_tails = dummy_tails + @n.xr.xd1b.xmp.nsg13_hv_nmos[ids] + @n.xr.xd1b.xmn.nsg13_hv_nmos[ids]
let dummy_tails = dummy_tails + @n.xr.xd3a.xmp.nsg13_hv_nmos[ids] + @n.xr.xd3a.xmn.nsg13_hv_nmos[ids]
let dummy_tails = dummy_tails + @n.xr.xd3b.xmp.nsg13_hv_nmos[ids] + @n.xr.xd3b.xmn.nsg13_hv_nmos[ids]
print dummy_tails
run
wrdata ring_tune_0.dat v(s0p) v(s0n) i(vccring) i(vddring)
alter vctl dc=0.6
run
wrdata ring_tune_1.dat v(s0p) v(s0n) i(vccring) i(vddring)
alter vctl dc=0.9
run
wrdata ring_tune_2.dat v(s0p) v(s0n) i(vccring) i(vddring)
quit
.endc
.end
