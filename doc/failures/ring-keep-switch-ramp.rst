Keep switches of the ring's latch tails during the vcc ramp at fast
===================================================================

The ``band`` bench's vcc ramp with the bias cell's enable low (clean-clone run,
fast corner, schematic) finds the drain of every latch tail's keep switch at
1.94 V against its bulk, an sg13_lv_nmos that must stay inside the 1.2 V domain.
At tt the same check reads 1.20 V at worst.

The keep switch is the always-on lv device between the tail's unit copies and its
hv cascode, added when the pulse was made to steer only a share of s0's tail.
With the bias off no tail unit conducts, so nothing holds the node between the
keep switch and the cascode, and it follows the cascode's source up towards its
gate, which the V-to-I's divider holds at two thirds of vcc. At fast the hv
cascode's threshold is lowest and vcc is 2.625 V, which gives the 1.94 V.

The fix is not built yet. A bleed on that node, as the dump cascodes' sources
already have, or an hv keep device would hold it down; the switching tails'
switches need the same check, since their shared node is held only by the
switches' own leakage while the ring is off.
