Range lock counted while s0 made runts
======================================

The range bench at tt (run by hand on commit 78edfe6, schematic) counted its plus
edge at +1.742%, where the judge locked the run on s2 at 295.4 degrees, on the timed
branch. s0 made a runt in each of the 20 judged reference cycles there, so ph0 and
ph4 could lose or gain an edge every cycle. The judge counts cycles on s2, which the
pulse does not drive, and the runt count was printed but not used.

Fix: the range bench counts no lock while s0 makes a runt over the judged cycles,
and gives such a run the kind ``runts``. In the clean-clone run of commit b9f9597
the plus edge at tt moved in to +1.493%, with +1.742% in its bracket, and no locked
run made a runt at any corner.
