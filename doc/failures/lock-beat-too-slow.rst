Locking range runs placed from the kicks' estimate
==================================================

The first locking range part of the blocks bench put one beat run at 1.3 times
the kicks' estimate of the upper edge, then bisected each edge between 0.6 and 1.4
times its beat estimate. It failed twice:

- At slow (band 0, 75 ps pulse) the beat run was only just outside the edge. The
  ring slipped 0.08 ring cycles in 36 reference-cycle means, no whole beat was
  there, and the beat measurement refused the run, as it should.
- At tt the ring still locked at 1.25% and at 2.0% above f0, against a kicks'
  estimate of 0.97%: the 20 kicks sample c(phi) coarsely and miss its peak. The
  beat run that finally slipped, at 3.2%, was so far out that its reference-cycle
  means no longer followed the beat, and the bracket built on it missed the lower
  edge. Each of these runs took about 10 minutes.

Fix: each edge is searched outwards from the kicks' estimate, 1.6 times farther
each run, until a run is unlocked, then bisected between the last locked and the
first unlocked offset; both edges run side by side. The first unlocked run above
the upper edge serves as the beat run, and where it lies too near the edge for a
whole beat, one run 1.6 times farther out does. With runs of 24 reference cycles
(the last 12 judged) and two bisection steps, the ring_lock driver at tt gave
+2.35% and -2.13% (brackets 2.24 to 2.47% and 1.98 to 2.28%), and at slow +1.28%
and -2.16% (schematic; runs of ``python -m benches.ring_lock`` at the kicks'
band, vctl and estimates). To fit the sign-off run's time, the bench now runs
20 reference cycles and one bisection step, so each edge is known to about a
tenth of its value; the edges read slightly inside the true ones, because a run
just inside an edge pulls in slowly.

Still open: the beat extremes of this ring do not bracket f0. At tt, 2.47% above
f0, the reference-cycle means of the unlocked run span only 0.991 to 0.994 of f0,
so the method-gap row fails; ``signoff/pending`` keeps it.
