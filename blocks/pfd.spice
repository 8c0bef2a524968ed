* pfd: tri-state phase-frequency detector of kit flip-flops

.subckt pfd ref_clk div_clk pfd_en up dn vdd gnd

* phase flip-flops, D tied high
* dfrbp_1: the kit's reset flip-flop, minimum drive behind the buffers
XUP up_q up_qn ref_clk vdd reset_n vdd gnd sg13g2_dfrbp_1
XDN dn_q dn_qn div_clk vdd reset_n vdd gnd sg13g2_dfrbp_1

* reset path
* and2_1, nor2b_1: minimum drive, the reset nets are local
* dlygate4sd1: keeps the reset pulse over 150 ps, so no dead zone
XBOTH both up_q dn_q vdd gnd sg13g2_and2_1
XDELAY both_late both vdd gnd sg13g2_dlygate4sd1_1
XRESET reset_n both_late pfd_en vdd gnd sg13g2_nor2b_1

* output drivers
* buf_2: drives the pump's gating logic and wire
XUPBUF up up_q vdd gnd sg13g2_buf_2
XDNBUF dn dn_q vdd gnd sg13g2_buf_2

.ends pfd
