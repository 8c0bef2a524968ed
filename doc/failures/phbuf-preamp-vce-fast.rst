Pre-amplifier's Vce past the kit's limit at fast
================================================

With a 3 kohm common drop above the pre-amplifier's loads, the loop bench at fast
(``signoff sim signoff/drynx.toml loop --corner fast``, commit 020e3c1, schematic)
stopped in its settling deck: four npn13G2 of the pair in xph7 and xph3 reached
``|Vce| = 1.606 V`` against the kit model's ``Vce_max = 1.6`` about 0.1 ns into the
run. A 0.4 ns run of the same deck (by hand, schematic) read the worst Vce of xph7's pair as 1.614 V.
The tuning deck at the same corner, with the ring as transistors, passed.

Cause: the pair's common emitter follows the higher base, so it dips by half the
ring's swing at every crossing, while the side that is turning on still has its
collector at the common node, since the pair's output lags its input. At fast the
corner is cold and the emitter sits two high Vbe below the ring's high level, so
the common node's drop alone bounds that peak. At slow, hot, the same drop sets how
near the side that is on comes to saturation, so the drop cannot simply grow.

Fix: 3.5 kohm (0.52 V) instead of 3 kohm. The same 0.4 ns settling deck at fast
reads 1.562 V. The loop bench's tuning deck at fast (ring and eight buffers as
transistors, 8 ns from the operating point, vctl 0.5475 V, by hand on the deck of
commit 1ff0327, schematic) reads the worst pair
Vce of the eight buffers as 1.579 V with 3 kohm and 1.528 V with 3.5 kohm. The buffer bench at 2.4 GHz reads the pair's Vce from 1.012 to
1.426 V at fast, 0.704 to 1.248 V at tt and 0.266 to 0.964 V at slow, with duty
49.9, 50.1 and 52.0% (commit 1ff0327, schematic). A drop that tracks
temperature with the emitter, or a smaller swing under a larger drop, would widen
both margins; neither was tried.
