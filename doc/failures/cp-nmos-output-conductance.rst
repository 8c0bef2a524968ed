Pump sink current rises with vctl
=================================

The first pump mirrored icp_ref straight into plain sg13_lv_nmos sinks and
sg13_lv_pmos sources. Over vctl from 0.3 to 0.9 V the sink current rose by 8
to 13% while the source stayed within 1%, so up and down differed by up to 19%
at 0.9 V against the 5% limit. Making the nmos longer did not help: the lv nmos
in weak inversion keeps a high output conductance from L = 2 um to 10 um.

Every pump is now a low-voltage cascode. A resistor in each bias stack sets the
bottom device's drain about 0.16 V from its rail, the same in the bias stack and
in the pumps, and the cascode holds it there as the output moves. The cp bench
at tt now gives at most 2.1% between up and down from 0.3 to 0.9 V.
