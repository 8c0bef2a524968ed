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

Third build
-----------

The ring was made faster in steps, each run with the band deck on band 0 at slow
and tt (schematic, wire loads, bias cell, the design scan of one band code at vctl
0.3, 0.6 and 0.9 V):

.. list-table::
   :header-rows: 1

   * - change
     - band 0 at slow, GHz
     - band 0 at tt, GHz
     - swing at slow, V
   * - second build (460 ohm, 25 units, casc at 0.66 vcc)
     - 2.009 to 2.263
     - not run
     - 0.443 to 0.468
   * - casc from one bias unit through a replica and an rppd
     - 2.023 to 2.301
     - 2.457 to 2.932
     - 0.466 to 0.494
   * - and 368 ohm, 31 units
     - 2.514 to 2.825
     - 3.017 to 3.568
     - 0.469 to 0.493
   * - and tail units four times wider
     - 2.530 to 2.884
     - 3.031 to 3.597
     - 0.526 to 0.559
   * - flat-swing unit line, 350 ohm, 30 units, one kept latch unit
     - 2.553 to 3.001
     - 3.314 to 3.881
     - 0.404 to 0.439
   * - band caps 1.6 times larger, switches scaled with them, 340 ohm, 32 units
     - 2.591 to 3.013
     - not run
     - 0.415 to 0.449
   * - the same with the switches at their old widths
     - 2.666 to 3.094
     - not run
     - 0.415 to 0.449
   * - 357 ohm, 32 units, half-unit dummies (the ring now)
     - 2.569 to 2.988
     - 3.328 to 3.848
     - 0.432 to 0.468

The casc change alone gave little, because the lv switches' drop holds the tail nodes
near 0.3 V at slow whatever the cascode bias (``ring-tail-switch-drop.rst``). Wider
units on the PTAT unit raised the current and the swing more than the speed: the
frequency follows the loads' RC, and the current sets the swing. The swing rule then
sets the current, and the fast corner's swing (``ring-fast-swing.rst``) set it
highest until the unit line was made flat. The larger bank, which code 31 needs to
reach 1.8 GHz at fast (2.129 GHz at vctl 0.3 before, 1.670 GHz after), slowed band 0
mostly through the switches' junctions, so the switches kept their widths. The on
caps then cost swing through the switches' resistance at slow: the band bench gave
0.395 and 0.384 V in the bands it chose at slow with 350 ohm and 31 units, so the
ring has 357 ohm and 32 units. Scaling the switches of bits 4 and 3 by 1.5 instead
gave 0.411 V in band 13 at slow but only 2.935 GHz at the top of band 0.

With the ring of commit 48b4e55 the band bench (``benches.band``, schematic, wire
loads, bias cell, refbuf replayed, run with at most two ngspice runs at once) gave:

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
   * - band and margin for 2.4 GHz
     - 4, 7.14%
     - 11, 9.38%
     - 19, 10.12%
   * - band and margin for 1.8 GHz
     - 13, 10.69%
     - 21, 10.07%
     - 31, 9.82%
   * - least fine span of the candidate bands, 2.4 and 1.8 GHz
     - 17.63%, 21.67%
     - 20.74%, 21.61%
     - 21.18%, 21.29%
   * - swing in the chosen bands, 2.4 and 1.8 GHz
     - 0.414 V, 0.402 V
     - 0.419 V, 0.422 V
     - 0.418 V, 0.424 V
   * - ring power at 2.4 GHz
     - 14.66 mW
     - 16.60 mW
     - 18.78 mW

Band 0 now reaches 2.988 GHz at slow on the schematic, above the 2.91 GHz that 0.85
for extraction needs, and 3.848 GHz at tt. The 2.4 GHz band at slow is band 4, so the
extracted ring has four bands of room above it. The ring's power at tt is 16.60 mW
against the second build's 14.22 mW, with its dummy taps drawing about 0.6 mW of it
instead of 2.5 mW.
