Sampler bench's first edge fell in the clock latch's start-up reset
===================================================================

In a short aperture search at slow (samp_clk 269 ps wide, the tracking switch then on the
input pair's emitters), the fourth run failed its hold check: in the first reference cycle
the slave never opened, and the hold clock fell 0.8 ns after the edge instead of about
1.3 ns. The operating point had left the clock latch set, and its reset through the hold
RC ended only at 1.89 ns, just before the first sampling edge at 2 ns. In the three runs
before it the reset ended between 1.48 and 1.56 ns, so the start state depends on the
operating point's round-off, as the bench's polarity latch already did.

The bench's first sampling edge is now at 3 ns. The hold check caught the fault because it
requires the slave to open before the hold ends in every cycle that it judges.
