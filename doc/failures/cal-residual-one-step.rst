CAL's code leaves the rest up to a whole trim step from N f_ref
===============================================================

CAL ends on the first code that reads early with the ring free-running at
N f_ref, so the sampler's turn at that code lies somewhere within one trim step
below the ring's zero, and the tracking loop rests where the ring's phase reaches
that turn. The rest is therefore up to one step's worth of free-running error on
the slow side of N f_ref, not half a step as the spur budget assumed. The loop
bench's rest search on the settling deck (commit ea4574f with the phase buffer of
the new design, schematic) found the rest 290.8 ppm below N f_ref at tt and
577.6 ppm below it at slow, with CAL on code 27 at both, against the settling
run's limit of 300 ppm.

Cause: the trim step was 2.16, 3.36 and 1.33 ps at tt, slow and fast (refbuf deck
with dly at 0 and 127, pw code 1), about 390 ppm of rest a step at tt and 580 at
slow. Binary decisions at one frequency cannot tell which of the two codes either
side of the turn lies nearer it.

Fix: the trim's charging device (Xtrim_p) is twice as wide, which brings the step
to 1.26, 1.93 and 0.79 ps at tt, slow and fast on the same deck; the range stays
160, 246 and 100 ps, more than the turn's place needs at every corner. A rest up
to about 300 ppm from N f_ref at slow remains possible, and an eighth trim bit of
half a step is the next lever.
