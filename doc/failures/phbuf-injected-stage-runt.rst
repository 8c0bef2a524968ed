Phase buffers on the injected stage miss an edge every reference cycle
======================================================================

Seen in the whole transistor loop at tt (``make lock-plot``, schematic): the ring
locks (s0's 16-cycle mean frequency within 3 ppm), but ph0 gives 180 rising edges
in the last 80 ns against s0's 192, one missing every reference cycle, so the
loop's output frequency error reads 61254 ppm. Its periods run from 341 to 803 ps.

Cause: at the stable zero the pulse arrives while one side of s0 carries the
stage's current. Steering that current away for the pulse lifts that side, and
its low half-cycle splits into two shallow dips of 0.1 to 0.2 V instead of one of
0.45 V. The differential s0 still crosses zero once, but the phase buffer treats
each side on its own, through a coupling capacitor and self-biased inverters, up
to a weak cross-coupled pair, so the buffer on the split side does not switch.
Which of ph0 and ph4 misses depends on the lock state: the ring_lock deck with two
real phase buffers on s0 (band 7, vctl 0.6127 V, pw code 1, 40 ns, tt) shows the
same on ph4, with an 842 ps period.

Tried in that deck: a cross-coupled pair 2, 3 and 4 times as wide keeps every
edge, but the split half-cycle still moves the buffer's edges, to periods of 348
to 493 ps; 8 times as wide latches and misses edges again. None of these was kept.

Fix, not built yet: a phase buffer whose first stage compares s0p with s0n
(a differential pair ahead of the CMOS stages), so that only the differential
crossing sets the edge. Until then the loop's frequency error row fails at tt,
and the row stays in ``signoff/pending``.
