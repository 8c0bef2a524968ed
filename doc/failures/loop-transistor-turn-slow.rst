Slow transistor run: the sampler's turn lies off the settling deck's
====================================================================

The loop bench at slow (``signoff sim signoff/drynx.toml loop --corner slow``, by hand
on commit b910eac, schematic; the same on the tree of commit ee25f3a at a 6.25 ps step,
and the same figures in the clean-clone run of commit bd0c5de)
now runs through. CAL found code 61 in the settling deck, the settling run locked
(18 early and 17 late counted decisions, vc1 with 34 of 34) and its 40 held cycles
locked with 0.62 ppm. The transistor run from that state kept 16 ring cycles and 16
edges on every phase in each of its ten reference cycles, and vc1 stepped the way of
9 of its 9 decisions, but it was judged unlocked: the correction's sign was not shown.

What it read: the ring's phase at the pulse fell from 14.3 degrees, where the settling
deck had held it, to about 9.0 degrees within three cycles and stayed there, 5.5
degrees below the kicks' zero of 14.5 degrees at which CAL puts the sampler's turn.
Every judged decision read late, the step's own cycle too, although the 10 degree
step put the ring 4.6 degrees ahead of that zero. So in the whole transistor deck at
slow the sampler's turn lies more than 9.8 degrees (about 11 ps) above the phase at
which the transistor ring locks, and the step does not reach it. At tt and fast the
step crossed the turn (late below, early above, as the judge asks) and the ring sat
2.5 and 5.4 degrees below the zero (fast: by hand on commit b910eac).

Cause, not isolated at first: the settling deck's behavioural ring and the transistor
ring put the ring's lock phase and s3's crossing at the sampler's instant in different
places at slow, by several trim steps of 1.93 ps. Traced later at tt
(``doc/failures/loop-cal-code-gap.rst``): the behavioural ring is fitted to the tuning
deck, and the whole deck's ring runs off that curve by several hundred ppm in every
state, with the pulses, the sampler's clock and the buffers' enable each moving it;
from the settling run's vctl the transistor ring runs between pulses -710 to -850 ppm
off N f_ref at slow (read from this run's transistor table), which places its lock
about 5 degrees below the settling deck's. The sampler's turn on the transistor
waveform also lies about 8 ps from where the behavioural ring's sine puts it. The
states were separated and the sampler's turn measured at tt only. CAL's search at slow
(``make cal-check``'s module run by hand with ``--corner slow`` on the tree of commit
d505190, schematic) lands on code 61 in the settling deck and on code 65 in the whole deck, about
7.7 ps later, which is the turn the transistor run's late decisions point to.

Not fixed. The row stays open at slow with its figures. The way open is to fit the
behavioural ring to the whole deck's ring, its frequency in each of the logic's states
and its waveform, rather than to the tuning deck (``doc/failures/loop-cal-code-gap.rst``).
A larger step in the transistor run would cross the turn without mending the code.
