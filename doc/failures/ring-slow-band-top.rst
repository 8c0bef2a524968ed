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

With the bias cell in place of ideal lines and the top level's wire loads on the
ring nodes (10 fF a node and 12 fF on each injection line), the ``band`` bench at
slow puts band 0 at 2.020 to 2.279 GHz, so no band holds 2.4 GHz (margin -5.04%).
A second attempt, on a copy of the ring with the loads lowered from 460 to 368 ohm
and the tail units raised from 25 to 31 (1.15 mA switched, the swing kept), gave
band 0 from 2.368 to 2.661 GHz at slow and 2.866 to 3.449 GHz at tt, at 15.0 mW for
the ring against 12.1 mW (``benches.band.run_band`` on band 0, schematic). Band 1
would then hold 2.4 GHz at slow with about 4% of margin, but the 0.85 extraction
allowance (about 2.9 GHz at slow) is still not reached. That change is not in the
ring yet.
