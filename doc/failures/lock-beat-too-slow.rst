Beat run too close to the locking range's edge
==============================================

The blocks bench at slow stopped in its beat run: 1.3 times the kicks' estimate of
the upper edge (band 0, 75 ps pulse) was outside the locking range, so the run was
not locked, but only just outside it, and the ring slipped 0.08 ring cycles in the
36 cycle means of the run. No whole beat was there to give the extremes of the
pulled frequency, and the beat measurement refused the run, as it should.

Cause: the kicks' c_max is a first guess of the edge, and at slow it lies close to
the real edge. Near the edge a beat lasts far longer than the run.

Fix: a beat run that gives no whole beat is treated like one that locks and is
repeated 1.6 times farther out, at most three times. Farther out the beats are
shorter, and the extremes of the pulled frequency still bound the locking range
on both sides.
