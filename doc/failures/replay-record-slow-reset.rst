Replayed refbuf missing the trail's reset at slow
=================================================

The replay keeps each reference edge's record from 0.1 ns before the edge to a fixed
time after it. That time was 1.45 ns, set at tt, where the falling edge's last event,
the trail's reset, comes 1.16 ns after the edge. At slow it comes 1.51 ns after it
(injection deck with the refbuf itself, band 4, vctl 0.53948 V, pw code 1, schematic,
the working tree on top of commit e3f2425, run by hand), so every ring bench at slow
replayed the refbuf without that reset's +17.5 mV glitch on inj_n, which the whole deck
has.

Fix: each record runs 2.2 ns after its edge, and the kicks bench's reference stays high
for 2.4 ns in the drive's recording and the pw probe, so that the records of an edge and
its fall cannot overlap. With the refbuf's resets slowed
(``doc/failures/ring-pulse-after-effect.rst``) the trail's reset at slow comes 1.55 ns
after the edge.
