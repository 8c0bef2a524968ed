Kicks' first round left a quarter of the cycle empty
====================================================

The loop bench's kicks now fill in only the window of phases that its runs pass
through, and take that window from the first round's curve. The first round is the
kicks bench's own, 36 pulses at golden-ratio spacing. At tt (the loop bench on commit
24455c4, ``python -m benches.loop --corner tt``, schematic, band 4, pw code 1) its 36
kicks merged into 34 phases that left no phase between 171.6 and 261.2 degrees, a gap
of 89.6 degrees, and gaps of 15 to 24 degrees elsewhere. The model's Correction takes
no gap over 45 degrees, so a window built from that round alone stopped there.

Cause: between about 95 and 170 degrees the curve falls with a slope near -1, so a
pulse there puts the ring back near 82 degrees whatever its phase, and from 260 to 330
degrees it puts the ring near the weak zero at 332 degrees. The next pulse lands a
golden-ratio fraction of a cycle after one of those two places, and few landed in the
jump between 172 and 261 degrees. The whole-cycle scan of the old bench filled that
hole only in its second round.

Fix: the window is taken from the first round joined by straight lines, which may
leave a gap of up to half a cycle. One gap-filling round then brings the whole cycle to
36 phases or more with no gap over 15 degrees and the window to 72 phases a cycle, and
one pulse a run makes up what merging leaves short. Once filled, the map's path over the
finished curve must still lie inside the window, or the bench stops. In the loop bench
at tt on commit 27faca3 the first round's window was 63.8 to 169.1 degrees, the fill
took 21 kicks and the shortfall 4 more, and the 58 phases left no gap over 14.6
degrees, nor over 6.1 degrees inside the window.
