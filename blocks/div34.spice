* div34: static CMOS divide-by-3 or divide-by-4

.subckt div34 clk sel34 rst_n div_clk vdd gnd

* clock buffer
* 1.48u/2.24u: drives eight transmission gates of two flip-flops
XMclknn clock_n clk gnd gnd sg13_lv_nmos w=1.48u l=0.13u ng=1
XMclknp clock_n clk vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1
XMclkn clock clock_n gnd gnd sg13_lv_nmos w=1.48u l=0.13u ng=1
XMclkp clock clock_n vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1

* control inverters
* minimum: static control
XMseln select_b sel34 gnd gnd sg13_lv_nmos w=0.42u l=0.13u ng=1
XMselp select_b sel34 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
* 0.74u/1.12u: reset reaches both slaves
XMrstn reset rst_n gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1
XMrstp reset rst_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* next state of stage 1: d1 = not(q2 or (q1 and not sel34))
* 0.74u nmos, 1.48u pmos: two in series each way, one clock period to settle
XMaoin1 d1 q2 gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1
XMaoin2 d1 q1 aoi_mid gnd sg13_lv_nmos w=0.74u l=0.13u ng=1
XMaoin3 aoi_mid select_b gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1
XMaoip1 aoi_top q2 vdd vdd sg13_lv_pmos w=1.48u l=0.13u ng=1
XMaoip2 d1 q1 aoi_top vdd sg13_lv_pmos w=1.48u l=0.13u ng=1
XMaoip3 d1 select_b aoi_top vdd sg13_lv_pmos w=1.48u l=0.13u ng=1

* two-stage shift register
Xstage1 d1 clock clock_n rst_n reset q1 q1_slave vdd gnd div34_flop
Xstage2 q1 clock clock_n rst_n reset q2 q2_slave vdd gnd div34_flop

* output buffer, from the slave node of stage 2
* The rising edge is taken from the slave node, not from q2, so that it
* skips the reset NOR and its fan-out.
* taper 0.42u to 1.48u nmos: light on the slave node, drives two flip-flop clocks
XMout1n out1 q2_slave gnd gnd sg13_lv_nmos w=0.42u l=0.13u ng=1
XMout1p out1 q2_slave vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1
XMout2n out2 out1 gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1
XMout2p out2 out1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMout3n div_clk out2 gnd gnd sg13_lv_nmos w=1.48u l=0.13u ng=1
XMout3p div_clk out2 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1

* estimated wire
Cwclock clock gnd 3f
Cwclockn clock_n gnd 3f
Cwout div_clk gnd 5f

.ends div34

.subckt div34_flop d clock clock_n rst_n reset q slave_in vdd gnd

* master, transparent while clock is low
* 0.42u gates and keeper, 0.74u reset NAND
XMmin master_in clock_n d gnd sg13_lv_nmos w=0.42u l=0.13u ng=1
XMmip master_in clock d vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMman1 master master_in master_mid gnd sg13_lv_nmos w=0.74u l=0.13u ng=1
XMman2 master_mid rst_n gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1
XMmap1 master master_in vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1
XMmap2 master rst_n vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1
XMmfn master_back master gnd gnd sg13_lv_nmos w=0.42u l=0.13u ng=1
XMmfp master_back master vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMmhn master_in clock master_back gnd sg13_lv_nmos w=0.42u l=0.13u ng=1
XMmhp master_in clock_n master_back vdd sg13_lv_pmos w=0.42u l=0.13u ng=1

* slave, transparent while clock is high
* 0.42u gates and keeper, reset NOR with 1.48u pmos for two in series
XMsin slave_in clock master gnd sg13_lv_nmos w=0.42u l=0.13u ng=1
XMsip slave_in clock_n master vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMsan1 q slave_in gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1
XMsan2 q reset gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1
XMsap1 slave_top slave_in vdd vdd sg13_lv_pmos w=1.48u l=0.13u ng=1
XMsap2 q reset slave_top vdd sg13_lv_pmos w=1.48u l=0.13u ng=1
XMsfn slave_back q gnd gnd sg13_lv_nmos w=0.42u l=0.13u ng=1
XMsfp slave_back q vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XMshn slave_in clock_n slave_back gnd sg13_lv_nmos w=0.42u l=0.13u ng=1
XMshp slave_in clock slave_back vdd sg13_lv_pmos w=0.42u l=0.13u ng=1

.ends div34_flop
