Sampler reads s2 high on both sides of the rest point
=====================================================

The loop's settling run (``python -m benches.loop --corner tt``, schematic) has a
behavioural ring fitted to the transistor ring of band 4 and the refbuf, sampler,
charge pump, filter, PFD and bias cell as transistors, with pw code 1. Each run
starts the ring 120 ppm off the rest point, 0.2 ring cycles from the kicks' strong
zero (77.6 degrees, beta 0.89), and lasts 30 reference cycles. Injection pulls the
phase at the pulse centre to about 80 degrees within two pulses, and it stays
within 0.02 ps of its fitted line, so the phase settles in both runs.

samp_clk then rises at 91.1 degrees of the ring in the run started fast and at
89.7 degrees in the run started slow, 1.3 ps after and 0.4 ps before s2's rising
crossing. The timing latch still found s2 high at every pulse of both runs: all 31
decisions were early. The run started fast tracked towards the rest point, crossed
it and went on to -166 ppm (-243 ppm on vc1); the run started slow went from -121
to -407 ppm (-484 ppm on vc1). Neither run shows a sign change, so neither locks.

Over the tracking range the phase at the pulse moves by only N delta / beta, about
1.8 degrees for the 290 ppm that the slow run covered, and the latch's decision
did not change across it. Its effective sampling instant therefore lies later than
samp_clk's mid-swing crossing by more than the 0.4 ps seen here, and the timed edge
must come earlier by that aperture delay as well. The trimmable delay between the
pulse and samp_clk is meant to place it, and is not built. An earlier run of the
bench, in band 7 before the band bench carried the top's wire loads, put samp_clk
4.5 to 5.9 ps after s2's crossing, with the same one-signed decisions.

The figures come from the behavioural ring. Its phase lookup sat about 1.7 degrees
below the phase read from its own s0 at the pulse centre, and it does not model the
pulse's disturbance of the ring's waveforms within the pulse.
