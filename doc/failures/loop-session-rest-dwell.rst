Loop session: a rest search of one cycle a step misreads the rest
=================================================================

The first session bisected the held vctl on the sampler's decision with one reference cycle
a step (tt, schematic, the working tree on top of commit e3f2425). It put the rest at
-312.5 ppm from CAL's vctl, and TRACK, released 120 ppm below that, read late for 36 of its
44 cycles: the decisions turned only when vctl had risen about 1.1 mV, near -45 ppm from
CAL's vctl. The lock judge of that session did not object, because vc1 passed the rest
search's rest at cycle 10.

The ring follows a step of vctl slowly. In the ring deck at tt a 3 mV step moved the free
frequency by 41% of its final value in 2.5 ns, 62% in 5 ns, 82% in 10 ns and 90% in 15 ns
(the V-to-I's bias lines, then the tails). One cycle after a step of the hold the ring's
phase at the pulse had moved 0.05 degrees of the 1.15 that a 200 ppm step gives, so the
search read the old phase, stepped on down and bracketed the turn 270 ppm too low.

Fix: each step of the rest search is read in the third cycle after it, and the loop bench
prints how many cycles after vc1's crossing of the search's rest the decisions turned
(``turn_after_crossing``; vctl lags vc1 by about seven cycles through R1 and C2). With two
cycles a step the tt session still put the rest 125 ppm low, and the decisions turned 15
cycles after the crossing. A search that reads one way to the end of its span now voids the
session.

At fast the whole deck follows a step more slowly still. In a session with three cycles a
step (fast, schematic, the working tree on top of commit e3f2425 with the after-effect cuts
then in progress) the phase at the pulse was still moving 0.09 degrees a cycle at the end of
the search, the search put the rest at -212.5 ppm, and the decisions turned 24 cycles after
vc1 had crossed it, near +150 ppm from the search's rest. The tracking loop still reached its
own rest inside TRACK. The search's span and step are the plan's and were not changed.

With the sampler's memory cut from 1.40 to 0.33 ps at fast and the hold set by two probes,
the search now reads each step in the fourth cycle after it. The fast session (schematic,
the working tree on top of commit 823111a) put the rest at -162.5 ppm, TRACK released at
-282.5 ppm read late until cycle 31 and turned 19 cycles after vc1 had crossed the search's
rest, and the session was locked; with the sampler as it was, the same session put the rest
at -37.5 ppm and turned 20 cycles after the crossing. The fast ring still follows vctl too
slowly for the search's five readings to place the loop's own rest within the plan's 25 ppm.
