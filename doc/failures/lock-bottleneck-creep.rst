Slow creep through a bottleneck judged as lock
==============================================

The injected-run judge called a run locked when the phase at the pulse spread by at
most 2 degrees over the last 20 of 36 reference cycles and did not grow from the
first half to the second. The design review's independent judge (Design review of
the Drynx plan, review of the second transistor build) found a run at -1.90% at tt
that passed this rule over 44 cycles: its phase crept through the bottleneck of
c(phi) at 0.07 degree a cycle with a spread of 1.54 degrees, and only a 100-cycle
run showed its slips, at cycles 18, 56 and 98. The range bench's upper edge at
+0.798% sat in such a region too.

Cause: just outside an edge the map's step c(phi) - N delta is tiny near the peak
of c(phi), so the phase takes tens of cycles to cross it. Spread and growth both
miss a steady creep of one sign.

Fix: a run is locked only when a line fitted to its judged phases drifts by less
than 0.01 degree a reference cycle. The judge's tests hold a synthetic creep of
0.07 degree a cycle inside the spread, which must fail, and runs at 0.009 and 0.011
degree a cycle on either side of the rule. The range bench prints each run's drift
beside its spread.
