Cross-coupled pair leaves ring decks without an operating point
================================================================

With a cross-coupled pair half as wide as the inverters that drive it, the ring ramp
deck (``benches.ring_ramp``, vcc from 0 V with the bias cell off, eight buffers
enabled) stopped at fast with "Transient op failed" and a NaN in the self-heating
node of an npn13G2, while the earlier buffer converged in the same deck. The buffer
bench's disabled ramp (``benches.phbuf``, ramp_disabled, fast) failed the same way
with 200 kohm self-bias resistors.

Cause: with a static input, the coupling nodes settle at the self-biased inverters'
trip point, and the pair's nodes are driven only through the output conductance of
the inverters ahead of them. A strong pair then has a loop gain well above one at DC,
so the operating point has three solutions, and gmin and source stepping did not
find one. Removing the pair, the clamps or the input inverters each let the deck
converge, which shows how close to the edge that point sat.

Fix: the pair is 0.15 um / 0.4 um, weak enough that the ring ramp deck converges at
tt, slow and fast, and the self-bias resistors are 100 kohm. The output stage was
retuned for equal delays with the weaker pair. The buffer's own ramp deck starts vcc
at 10 mV, because at exactly 0 V the stand-in's and the followers' junctions all sit
at zero bias and the disabled operating point at fast still found no solution.
