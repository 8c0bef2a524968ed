Wide gaps in the model's 36-phase kicks scan
============================================

The model bench's kicks scan was cut from 72 to 36 phases. The scan stops once
merging leaves that many phases, whatever its gaps, and the model joins the scan with
its own largest gap allowed. We ran the bench before and after the cut at tt and at
fast (``python -m benches.model_bench``, the same band, vctl and pw code in both runs
of a corner), schematic and model figures.

At tt
-----

Band 4, kicks at vctl 0.5925 V, pw code 1. The curve joined across a gap of 62.2
degrees, from 241.5 to 303.7 degrees, on the positive lobe just past c_max. The
72-phase scan had no gap over 18.8 degrees.

The first round's 18 pulses, spread by golden-ratio spacing, all landed between 9.6
and 182.1 degrees or between 303.7 and 349.0 degrees, because each shift moves the
next pulse's phase and the strongly negative stretch of the curve gathers them. The
second round aimed 23 pulses at the widest gaps, but the curve that placed them had
a 122-degree hole there, so only five landed inside it, the last at 241.5 degrees.
Across the gap the straight line stands up to 3.6 degrees below the 72-phase scan's
points (at 256 degrees).

============================  =========  =========
figure                        72 phases  36 phases
============================  =========  =========
c_max_deg                     41.03      40.99
c_min_deg                     -113.12    -113.35
zero_deg                      81.1       81.1
beta                          0.773      0.806
lock_time_us                  13.713     13.920
lock_track_us                 1.727      1.933
rj_ring_white_ps              0.949      0.938
rj_ring_ps                    1.028      1.013
supply_jitter_vcc_ps          0.645      0.619
supply_jitter_ps              14.892     14.289
============================  =========  =========

c_max and c_min are the largest and smallest kicks, so they move with the kicks'
phases near the peak (242.6 against 241.5 degrees) and in the jump (205.3 against
200.2 degrees). beta is the slope of the segment that brackets the zero, 80.9 to 82.6
degrees at 72 phases and 80.5 to 82.6 degrees at 36. The 72-phase scan's slope runs
from 0.74 to 0.94 over its three segments from 77.3 to 84.9 degrees, so the new value
lies within the curve's own bend. The jitter figures follow beta through the
injection's noise transfer. The lock time moved by 31 reference cycles, all in TRACK.
We ran the start-up model again on this run's band table, read back from its band
runs, with the pump's printed figures. The 36-phase curve gave 13.933 us, the 72-phase
curve 13.713 us, and the 36-phase curve with the 72-phase scan's kicks put into its gap
13.813 us, so about half of the move comes from the gap.

At fast
-------

Band 12, kicks at vctl 0.6482 V, pw code 2. Here the scan failed the model. The kicks
on either side of the first state's zero lay at 73.4 and 89.4 degrees, and the chord
between them gave beta 0.393 where the 72-phase scan, with kicks at 85.1 and 89.4
degrees, gave 0.791. The second state's zero at 333.9 degrees, between kicks 12.2
degrees apart, had beta 0.480, nearer 1, so the start-up model put the sampler on the
second state, which the sampler's taps do not time. The smallest kick, at 205.4
degrees, read -83.28 degrees against the 72-phase scan's -93.35.

============================  =========  =========
figure                        72 phases  36 phases
============================  =========  =========
c_max_deg                     38.23      38.04
c_min_deg                     -93.35     -83.28
zero_deg                      88.7       333.9
beta                          0.791      0.480
lock_time_us                  13.713     13.740
rj_ring_white_ps              0.991      1.183
rj_ring_ps                    1.016      1.230
supply_jitter_vcc_ps          1.451      2.384
supply_jitter_ps              27.813     45.686
============================  =========  =========

Fix: the model bench now refuses a zero whose neighbouring kicks lie more than 5
degrees apart (1.7 and 4.3 degrees in the 72-phase runs, 2.1 at tt after the cut) and
prints that width as ``zero_bracket_deg``. At fast it now gives no answer (exit 3,
"the kicks around the sampler's zero at 333.9 deg lie 12.2 deg apart"), where it gave
figures of the wrong lock state. A 48-phase scan of the same ring
(``python -m benches.kicks --corner fast --band 12 --vctl 0.648176 --pw 2 --phases 48
--workers 2``) still left the first state's zero between kicks at 76.5 and 89.5
degrees, with beta 0.488. The scan's rules are the kicks bench's. A stop
rule there on the gap around each zero, as well as on the count, would let a 36-phase
scan hold the branch.

The kicks scan now takes that stop rule: given a width, it splits the interval of kicks
around each stable zero with up to two more rounds until it is no wider, and the model
bench asks for 2.5 degrees. Run with it (``python -m benches.model_bench --corner
fast``, commit ca47a9d, schematic and model figures, on a loaded machine) the fast
corner gave 44 phases, the sampler's zero at 88.8 degrees between kicks 1.62 degrees
apart, beta 0.850 and a lock time of 13.713 us, the same as the 72-phase scan's. The
smallest kick read -64.83 degrees against the 72-phase scan's -93.35, because none of
the 44 landed in the deepest part of the jump near 205 degrees; the start-up model
passes that part only while the ring slips, and its lock time did not move. At tt the
same rule (commit 4669ac1, where the splitting rounds ran one pulse a run) gave 44
phases, a bracket of 2.46 degrees, beta 0.844 and 13.920 us.
