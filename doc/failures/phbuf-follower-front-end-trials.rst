Follower front end keeps the pulse's common mode
================================================

Before the followers were dropped, the follower buffer was tried in the common-mode case
(``cm_2g4``, tt, probe runs by hand on trial netlists, the working tree on top of commit
823111a, schematic) without its 2.8 fF emitter capacitors and with more current:

=====================================================  ==============  ==============  ===============
trial                                                  followers       pre-amp         edges
=====================================================  ==============  ==============  ===============
no emitter capacitors, 2 units                         +2.48 to +3.29  +3.07 to +5.64  +8.80 to +17.09
no emitter capacitors, 3 units                         +1.61 to +1.88  +2.57 to +4.59  +9.15 to +16.42
as the first, diode and cross-coupled loads on xp, xn  +2.54 to +3.31  +3.07 to +5.89  +9.20 to +26.11
=====================================================  ==============  ==============  ===============

The figures are the worst moves in ps over the three pulse placements.

A cross-coupled pair of 0.5 um and 1.25 um straight on the input inverters' outputs
latched, and the output lost edges.

Cause: the followers' emitters still drive the pre-amplifier's eight bases, so a
follower's current still changes with the step's slope, and the pre-amplifier's outputs
keep 16 to 20 mV of the step, which the single-ended CMOS stages turn into timing. A
third unit a side costs 0.25 mW and leaves the edges where they were.

Fix: none kept. The next trials dropped the followers, with the first pair on the ring
nodes and a matched pair behind it, which took the CMOS stages' input down to 1 to 3 mV
of common mode but loaded the ring or failed the injected ring
(``doc/failures/phbuf-input-pair-ring-load.rst``).
