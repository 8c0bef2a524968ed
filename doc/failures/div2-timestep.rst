div2 bench stopping at low input frequency
==========================================

With the maximum step at 1/50 of the input period, the div2 bench ran at 1.2 GHz
and above but stopped with "timestep too small" at 0.6 GHz and below, each time
in an HBT of the ring stand-in or of a tap follower, at a point inside an input
edge. Neither turning off self-heating in the bench's HBTs nor damping trap
(xmu) cured it. Series resistors of 100 ohm at the stand-in's bases made it
worse, and a stand-in of Nx = 2 or 4 did not cure it either.

The latch edges are about 20 ps long whatever the input frequency, so a step
set by the input period is too long for them at a low input. The bench now
holds the maximum step at 5 ps or 1/50 of the input period, whichever is
shorter. Every point tried from 0.1 to 20 GHz then runs at tt. A tighter
reltol (1e-4) with the old step also ran at 0.6 GHz, but the step limit was
kept because it also resolves the latch edges.
