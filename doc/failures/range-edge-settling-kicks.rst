Edge settling faster on the ring than in the model
==================================================

The range bench compares the settling of an injected run at 90% of the nearer edge
with the model's map on the c(phi) of the bench's own 36 kicks. In ``python -m
benches.range --corner tt`` (commit c432ebd, schematic, band 4, 86 ps pulse) the
nearer edge was +0.627%, so the run sat at +0.564% with its first pulse 23.3 degrees
from where it settled. The ring came within 2 degrees in 3 reference cycles and the
model took 4, so ``edge_settle_err_pct`` read 25.0 against the specification's 20.

Cause: the ring's error fell by a factor of about 0.3 a cycle (23.3, 9.8, 3.2, 0.93
degrees), a beta near 0.7 at its settled phase of 265.5 degrees. The model's fixed
point lies at 258.8 degrees, on the straight line between the kicks at 241.5 and
280.1 degrees, whose slope gives a beta of 0.50, and a periodic cubic through the
same kicks gives 0.49. The curve is not sampled finely enough where the run settles.
At tolerances of 1, 0.5 and 0.25 degree the counts are 3 against 5, 4 against 6
or 7, and 5 against 7 or 8, so a tighter tolerance does not help.

This run's fixed point is the second, weak lock state at 332.6 degrees (its lock at
+0.627% sat at 260.5 degrees), because the build's c(phi) has two stable zeros and
the kicks give no timed branch yet.

Not fixed: kicks placed around the fixed point at 90% of each edge, as the scan
already places them around its stable zeros, would give the model its slope there.
