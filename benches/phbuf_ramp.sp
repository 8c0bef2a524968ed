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
Vvcc vcc 0 PWL(0 0 {ramp} {vcc})
Vvccd vccd 0 PWL(0 0 {ramp} {vcc})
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
.csparam vdd_level = {vdd}

.option klu
.tran 1n {tstop}

.control
run

* worst voltage between any lv node of the buffer and either rail, over the
* vcc ramp alone and over the whole run with its enable and bias steps
let ramp_worst = 0
let run_worst = 0
foreach node ibias_buf xdut.bias xdut.enb xdut.gp xdut.gn xdut.o1p xdut.o1n xdut.h2p xdut.h2n xdut.o2p xdut.o2n xdut.o3p xdut.o3n out
  meas tran node_max max v($node) from=0 to=$&bias_start
  meas tran node_min min v($node) from=0 to=$&bias_start
  let ramp_worst = max(ramp_worst, max(node_max, vdd_level - node_min))
  let span = vecmax(v($node))
  let dip = vdd_level - vecmin(v($node))
  let run_worst = max(run_worst, max(span, dip))
end
let lv_ramp_worst_v = ramp_worst
let lv_run_worst_v = run_worst
meas tran i_vdd avg i(Vvdd) from=1.8u to=1.95u
meas tran i_vcc avg i(Vvccd) from=1.8u to=1.95u
let idle_vdd_ua = -i_vdd * 1e6
let idle_vcc_ua = -i_vcc * 1e6
print lv_ramp_worst_v lv_run_worst_v idle_vdd_ua idle_vcc_ua
.endc
.end
