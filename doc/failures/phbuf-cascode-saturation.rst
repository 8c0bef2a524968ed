Cascodes on vcc saturate and slow the pre-amplifier's turn-off
===============================================================

A trial of the differential buffer put an npn cascode with its base on vcc above each
side of the pair, to keep the pair's Miller load off the followers. In the buffer bench
(ring_2g4, tt, trial netlist on top of commit 9243b9a) the cascode's output fell in
54 ps and rose in two steps over about 200 ps.

Cause: with 0.35 V of swing and a 0.1 V bleed drop on a 3.5 kohm load, the output went
0.45 V below vcc, so the cascode's base-collector junction was forward biased by 0.45 V
and the device saturated in every low half-cycle.

Fix: none was kept. The Miller charge of the pair without cascodes, about 3 fC a
transition, is well within what the followers' 100 uA tails already supplied to the
earlier buffer's coupling capacitors, so the pair drives its loads directly.
