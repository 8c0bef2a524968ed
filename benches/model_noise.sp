* model_noise: noise current of ring stage s1 at bias points of its cycle, outputs held
.include header.spice
.include cells.spice
* top.spice brings in every block, the ring's stage and V-to-I among them
.include top.spice

.param band = 7
.param vctl = 0.6
.param bit4 = {floor(band/16)}
.param bit3 = {floor(band/8)-2*floor(band/16)}
.param bit2 = {floor(band/4)-2*floor(band/8)}
.param bit1 = {floor(band/2)-2*floor(band/4)}
.param bit0 = {band-2*floor(band/2)}

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias cell, enabled
vhigh high 0 {vdd}
rlogic_en high en 1k $ logic output impedance
xbias en ibias_ring ibias_div ibias_buf ibias_smp icp_ref vmid vcc vdd 0 bias

* band and vctl as in the ring bench
vb4 b4 0 {bit4*vdd}
vb3 b3 0 {bit3*vdd}
vb2 b2 0 {bit2*vdd}
vb1 b1 0 {bit1*vdd}
vb0 b0 0 {bit0*vdd}
rb4 b4 band4 1k $ logic output impedance
rb3 b3 band3 1k $ logic output impedance
rb2 b2 band2 1k $ logic output impedance
rb1 b1 band1 1k $ logic output impedance
rb0 b0 band0 1k $ logic output impedance
vc vctl 0 {vctl}

* the ring's V-to-I and stage s1 with its idle injection switches
xvtoi vctl ibias_ring unit sw_bias cc_bias casc vcc vdd 0 ring_vtoi
xs1 s0p s0n s1p s1n vdd 0 vdd unit sw_bias cc_bias casc band4 band3 band2 band1 band0 vcc 0 ring_stage

* inputs and outputs held at a bias point of the cycle, written by the driver
* The probes are noiseless: each turns a holding source's current into a voltage,
* 1 V per A, so the output is the differential noise current of the stage.
vin_p s0p 0 dc 2.2 ac 1
vin_n s0n 0 dc 2.2
vout_p s1p 0 dc 2.2
vout_n s1n 0 dc 2.2
hprobe_p probe_p 0 vout_p 1
hprobe_n probe_n 0 vout_n 1

* .noise runs on the default solver: KLU breaks it
.option noopiter

.control
set wr_singlescale
set wr_vecnames
* NOISE_POINTS
quit
.endc
.end
