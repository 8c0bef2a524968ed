Phase buffer followers below two units fail at slow
===================================================

To take power out of the followers on the ring nodes, the phase buffer's input
followers were cut from two bias units to one and to one and a half. At tt and
2.4 GHz one unit looked harmless (``benches.phbuf``, case ring_2g4: duty 49.8%,
skew -0.8 ps, 23 ps more delay, 0.26 mW less). At slow the same case failed: with
one unit the delay reached 500 ps and the edge measures read past the next edge,
and with one and a half units the duty was 45.2% and the skew -20 ps, against 48.0%
and -8.2 ps with two units. The follower slews on the 96 fF coupling capacitor and
the inverter gate behind it, and at slow it cannot follow the ring's falling edge.

The followers stay at two units. The power is taken from the ring's own dummy taps
instead, which run on a half-width unit with fitted emitter capacitors.
