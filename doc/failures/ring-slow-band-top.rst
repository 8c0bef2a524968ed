Ring band plan short at the slow corner
=======================================

The ring_tune bench at the slow corner (ss, 125 C, vcc 2.375 V, vdd 1.14 V, wcs
resistors, capacitors and HBTs) gives 2.161 to 2.430 GHz in band 0, the fastest
band. 2.4 GHz lies 1.24% inside its upper edge, against the 3% margin the
specification asks at every corner, and the fine span there is 11.8% against 12.8%.
At typical the same band spans 2.714 to 3.202 GHz, and 2.4 GHz lies 9.2% inside
band 7.

The slow corner runs the ring about 23% slower than typical, more than the 19 to
21% that rppd, cap_cmim and the HBT capacitance alone were expected to give. The
ring's power drops from 11.9 mW to 9.9 mW, and only 5% of that is the lower vcc, so
the stage currents are about 12% lower. The tails sit at only 0.30 to 0.35 V at
typical, and the lower cascode bias (0.66 of 2.375 V) with hot, slow hv nmos is the
likely reason they lose more current at slow. A smaller steered share would also
explain the smaller span.

This is not fixed in this cut. The fix is a faster top band and more tail headroom,
for example a cascode bias that does not fall with vcc and wider tail switches, with
the top band at typical raised from 3.2 GHz to about 3.35 GHz. The extracted ring
will be slower still, so this must be settled before layout.
