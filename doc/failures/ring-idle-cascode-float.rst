Idle dump cascode charging the lv switches beyond 1.2 V
======================================================

The hv cascodes that take s0's tail current into s0n during the pulse, and their
idle twins on s0p and on the dummy stages, carry no current between pulses. Their
sources are held only by lv switches that are off, so in the running check of the
ring_ramp bench the operating point left them at 1.24 V (casc at 1.65 V less a
subthreshold gate voltage). The leading edge of inj_p then coupled through the
steer switch's gate and lifted the dump node to 1.47 V. The steer and balance
switches (sg13_lv_nmos) saw 1.25 V from drain to gate and 1.47 V from drain to bulk.

The cause is the floating node: a cascode source with no DC path sits one
subthreshold gate voltage below its gate, which is above the lv domain. The fix is a
200 kohm rhigh bleed from each dump and balance node to gnd. About 4 uA then flows
through each idle cascode, which holds its source at 0.9 V, and the same current on
both outputs of a stage leaves no offset. With the bleeds the worst drain voltage of
those switches is 0.90 V during the ramp and 1.09 V when running, where the edge of
inj_p still lifts the dump node by about 0.2 V.
