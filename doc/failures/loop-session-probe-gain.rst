Loop session: one probe through the ring deck's gain misses at fast
===================================================================

The session's hold came from one probe run of the whole deck, corrected through the ring
deck's K_ring. At fast the preset's vctl left the whole deck 2366.5 ppm fast of N f_ref, and
the correction through 825.7 MHz/V left the session's own free run 426.8 ppm slow (clean-clone
run of commit 7734657, schematic). The second correction in the session was then still
settling through CAL: the ring's phase at the pulse spread by 4.41 degrees over CAL's
readings with vctl held.

A second probe at the ring deck's correction (fast, schematic, the working tree on top of
commit 823111a) read -332.2 ppm, so the whole deck's own gain there is 941.6 MHz/V, 14%
above the ring deck's. Its ring carries the real buffers, sampler and divider in place of
the ring deck's stand-ins.

Fix: the session's hold comes from two probes. The second sits at the first one's
correction through K_ring, at least 2 mV from the first, and the two give the whole deck's
gain and the hold by a secant step. The session's second correction, the rest search's
steps and the after-effect's reference go through that gain. In the same run the session's
free run read +62.4 ppm against N f_ref.
