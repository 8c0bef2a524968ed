Reference breakpoints moving the ring in a lock train
=====================================================

The reference's PWL corners are breakpoints, and at each one ngspice cuts the step and
drops to first order. At 50 points a ring cycle that moves the ring's phase. On the
injection deck at tt with the refbuf replayed but its drive held idle (schematic, the
working tree on top of commit e3f2425, band 11, vctl 0.56630 V, run by hand), the ring
ran about 760 and 590 ppm faster than in its other cycles over the ring cycle after the
reference's fall and after its rise, where nothing else happens, and not at all at 200
points. In a lock train the pair read about +170 ppm of the ring's +699 ppm between
pulses, and with the refbuf's resets cut (``doc/failures/ring-pulse-after-effect.rst``)
the same steps read negative, because their sign depends on where the ring's edges fall
against the breakpoints.

Fix: the kicks bench's lock train, which measures the pulses' after-effect, takes a
reference source that sets no breakpoints. The replayed drive needs none between its
pulses. On the same deck as built the train then read +531 ppm at 50 points, against
+538 ppm at 200 points with the breakpoints.

Not fixed: the kicks themselves and every other deck at 50 points keep the breakpoints,
since the replay needs them at the pulse to agree with the full deck
(``doc/failures/replay-reference-breakpoints.rst``). A shift read a reference period after
its pulse carries the step of the reference's fall, up to about 0.2 degree at tt, and
the whole deck's CAL at 50 points sees both steps of every period.
