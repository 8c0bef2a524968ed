refbuf: injection pulse collapsed in a single-node chain
========================================================

The first cut made the pulse on one node, a nand of the reference and its
delayed complement, and passed it through a pass-gate phase splitter to two
output inverters. At tt the pulse node only fell to 0.45 V and neither inj_p
nor inj_n moved. A fanout-of-four inverter delay in this kit is about 55 ps at
tt, so a 55 ps pulse cannot pass three loaded stages whose edges are 40 to 70 ps.

The pulse is now formed in the output gates themselves. inj_p is a nor of
lead_bar and trail_bar and inj_n is a nand of lead and trail, and the four
inputs are wide 150 MHz squares, so no internal node carries a short pulse. A
pass-gate splitter with a weak cross-coupled pair makes each complementary
input pair, and a weak cross-coupled pair on inj_p and inj_n pulls their
crossings together. The nor and the nand are sized as near duals (26 um pmos in
series and 14.6 um nmos in parallel in the nor, 10 um nmos in series and 20 um
pmos in parallel in the nand), so the four splitter outputs see similar loads.

The edges at the outputs are still 25 to 40 ps (20 to 80 %) at tt. The
shortest code therefore gives a pulse that peaks at about 83 % of vdd at tt and
at 78 % at fast, where it is not usable. That code is meant for the slow
corner.
