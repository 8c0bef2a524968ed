* phbuf supply ramp and enable steps, lv device voltages
.include header.spice
.include cells.spice

.param enable_first = 0
.param ramp = 1u
.param bias_on = 1.5u
.param enable_on = 2u
.param enable_off = 2.5u
.param tstop = 3u

* vdd is up before vcc ramps, bias and ring stand-in off during the ramp
* vcc starts 10 mV above gnd: at exactly 0 V every junction of the stand-in and the
* followers sits at zero bias, and the operating point at fast found no solution.
Vvcc vcc 0 PWL(0 10m {ramp} {vcc})
Vvccd vccd 0 PWL(0 10m {ramp} {vcc})
Vvdd vdd 0 {vdd}
Ven en 0 PWL(0 {vdd * enable_first} {enable_on} {vdd * enable_first} {enable_on + 100p} {vdd} {enable_off} {vdd} {enable_off + 100p} 0)

* bias lines, current steps on after the ramp
Ibuf vcc ibias_buf PWL(0 0 {bias_on} 0 {bias_on + 10n} 50u)
XMDB ibias_buf ibias_buf 0 0 sg13_hv_nmos w=5u l=1u
Iring vcc ibias_ring PWL(0 0 {bias_on} 0 {bias_on + 10n} 50u)
XMDR ibias_ring ibias_ring 0 0 sg13_hv_nmos w=5u l=1u

* ring stage stand-in, held in one state
XRLP vcc sp 0 rppd w=2u l=3.46u
XRLN vcc sn 0 rppd w=2u l=3.46u
XQP sp bp tail 0 npn13G2 Nx=4
XQN sn bn tail 0 npn13G2 Nx=4
XMT tail ibias_ring 0 0 sg13_hv_nmos w=5u l=1u m=20
EBP bp 0 vcc 0 0.99
EBN bn 0 vcc 0 0.85
CSP sp 0 100f
CSN sn 0 100f

XDUT sp sn en out ibias_buf vccd vdd 0 phbuf
CLOAD out 0 50f

.csparam bias_start = {bias_on}

.option klu
.tran 1n {tstop}

.control
run

meas tran i_vdd avg i(Vvdd) from=1.8u to=1.95u
meas tran i_vcc avg i(Vvccd) from=1.8u to=1.95u
let idle_vdd_ua = -i_vdd * 1e6
let idle_vcc_ua = -i_vcc * 1e6
print idle_vdd_ua idle_vcc_ua
print bias_start
.endc
.end
