refbuf: inj_p rise depended on the pulse width code
====================================================

With lead_bar on the pmos next to vdd in the output nor, inj_p rose about
20 ps after inj_n fell and the trailing skew moved from -24 ps to -7 ps across
the four pw codes. At the shortest code inj_p never reached vdd/2 while inj_n
gave a 60 ps pulse.

The cause was the order of the series stack. trail_bar is low long before the
pulse, so with its device next to the output the node between the two pmos
devices sat at the output's low level, and the lead edge had to charge it
together with inj_p. The late input, lead_bar, now drives the device next to
inj_p and trail_bar the one at vdd, so the inner node is held at vdd before the
pulse. The skew then became independent of the code, and the sizes were
trimmed to about 1 ps at both edges at tt (2.7 ps on the trailing edge of the
shortest code).
