Kicks carry the reference's falling edge
========================================

The refbuf's falling reference edge leaves a glitch on the injection lines, about
13 mV up on inj_p and 20 mV down on inj_n, 0.45 ns after the edge (tt, schematic,
``make replay-check``'s record). The glitch kicks the ring by up to a degree. With the
replayed drive's falling-edge record held at its idle level, single kicks at tt (band
4, vctl 0.59245 V, pw code 1, run by hand) moved by +0.97, -1.05 and +0.61 degrees at
169, 34 and 259 degrees.

Cause: the kicks bench's reference falls 1.6 ns after each rising edge, so the glitch
comes about 1.5 ns after the pulse, before the first crossing that the kick's later
fit reads, and every shift includes it. In the range bench's runs the reference falls
half a reference period after it rises, so the glitch meets the ring 3.3 ns after the
pulse, at another phase, and the map's c(phi) is not quite the correction that those
runs see.

Not fixed. Both benches keep their reference, and the replay carries the glitch in its
falling-edge record, so the replayed and the full deck agree on it.
