A wide gap in the model's 36-phase kicks scan
=============================================

With its kicks scan cut from 72 to 36 phases, the model bench at tt
(``python -m benches.model_bench --corner tt``, band 4, kicks at vctl 0.5925 V, pw
code 1) joined its curve across a gap of 62.2 degrees, from 241.5 to 303.7 degrees,
on the positive lobe just past c_max. The 72-phase scan of the same bench before the
cut had no gap over 18.8 degrees.

The first round's 18 pulses, spread by golden-ratio spacing, all landed between 9.6
and 182.1 degrees or between 303.7 and 349.0 degrees, because each shift moves the
next pulse's phase and the strongly negative stretch of the curve gathers them. The
second round aimed 23 pulses at the widest gaps, but the curve that placed them had
a 122-degree hole there, so only five landed inside it, the last at 241.5 degrees. Merging
then left 36 phases, and the scan stops on that count, whatever its gaps. The model
joins the scan with its own largest gap allowed, so the curve passed.

Across the gap the straight line stands up to 3.6 degrees below the 72-phase scan's
points (at 256 degrees). The figures that moved by more than their printed step, 72
phases first:

============================  =========  =========
figure                        72 phases  36 phases
============================  =========  =========
c_max_deg                     41.03      40.99
c_min_deg                     -113.12    -113.35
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
200.2 degrees). beta is the slope of the segment that brackets the zero at 81.1
degrees: 80.9 to 82.6 degrees at 72 phases and 80.5 to 82.6 degrees at 36. The
72-phase scan's slope runs from 0.74 to 0.94 over its three segments from 77.3 to
84.9 degrees, so the new value lies within the curve's own bend. The jitter figures
follow beta through the injection's noise transfer. The lock time moved by 31
reference cycles, all in TRACK. We ran the start-up model again on this run's band
table, read back from its band runs, with the pump's printed figures: the 36-phase
curve gave 13.933 us, the 72-phase curve 13.713 us, and the 36-phase curve with the
72-phase scan's kicks put into its gap 13.813 us. About half of the move comes from
the gap and the rest from the other kicks' phases.

Fix: none in this bench. The lock time stays 6 us inside the specification's 20 us,
and the scan's rules are the kicks bench's. A stop rule on the largest gap there, as
well as on the count, would keep a 36-phase curve from joining across the lobe.
