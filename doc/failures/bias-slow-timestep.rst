Bias enable step stopped at the slow corner
===========================================

With a 4 um wide kick device into the base node of the x1 diode, the enable step at
the slow corner stopped with "timestep too small" in the x1 transistor, 24 ns after
en. The kick device pulled the mirror gate from 2.4 V to 1.0 V in 15 ns while the
cascode node was still low, so the x8 transistors were driven into hard saturation.

The kick device is now w = 1 um, l = 1 um. The lines still reach their current about
60 ns after en at tt, and the run completes at every corner.
