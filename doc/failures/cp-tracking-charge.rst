Tracking charge per pulse followed vc1
======================================

With the cascode gates switched and the dump cascodes returned to the far
rails, the charge of a 1 ns tracking pulse was 2.5 to 3.3 fC up and 3.2 to
3.7 fC down over vc1 from 0.3 to 0.9 V, a mismatch from +5% to -38%, although
the static currents matched within 3%. The node shared by the output and dump
cascodes sat at a different voltage in each state, because the cascode's drain
sets its source through drain-induced barrier lowering, and the 25 to 30 fF on
that node moved a charge of that difference on every pulse.

The tracking pumps now dump into a follower of vc1, so that both cascodes see
the same drain voltage. Smaller bottom devices and a 0.3 um pmos cascode reduce
the node's capacitance and sensitivity, and the cascode gates are pulled off
by a 1 um pmos and a 4 um nmos, which sets the two turn-off edges so that up
and down deliver the same charge. With pulses every cycle the cp_pulse bench at
tt gives 3.67 to 3.81 fC, a mismatch from +3.1% to -1.6%.
