Crossing of the rest point judged at the run's end
==================================================

The settling run is locked only when tracking has carried the free-running error
across the rest point. The first form of that test read the error at the end of the
run: its sign opposite to the start's, or within one tracking step of the rest point.

Read against the settling runs of the loop bench at tt on commit 24455c4 (schematic
blocks around the behavioural ring, ``python -m benches.loop --corner tt``), that test
would have failed the run from above the rest point, which the bench judged locked. Its
sampler read 17 early decisions and then 14 late ones, and vc1's free-running error went
from +120 ppm to -80 ppm and back to +82 ppm, about 12 ppm a decision. The run from
below read 2 early and 29 late and went from -120 ppm to +195 ppm without turning.

Cause: the tracking loop does not dither by one step about the sampler's turn. vctl
runs up to some 65 ppm ahead of vc1 while the decisions keep one sign, and the timing
latch has some hysteresis, so the loop swings in a limit cycle of about 200 ppm and
more than 30 cycles, longer than a run. Where a run ends in that cycle is chance.

Fix: the test looks for the crossing over the whole run. The run has crossed when vc1's
free-running error at some pulse lies on the other side of the rest point from its start,
or within one tracking step of it. The step is fitted over the run, vc1's error against
the sum of the decisions before each pulse, so a dead pump has none and a reversed one a
negative step, which counts as none.
