div2 latch resting balanced with the clock stopped
==================================================

The first div2 ramp bench stopped with "timestep too small" in a data-pair
HBT of div2 #1, about 0.7 us after the bias came on. The input was held static,
so one latch of each divider was holding, and both of its outputs sat at the
same voltage (2.27 V). The two load resistors were equal and nothing in a
noiseless simulation breaks that symmetry, so the holding latch rested at its
balanced point, where its loop gain is high. With the ramp bench's 1 ns step,
trap integration rang around that point until the step collapsed.

The qn load of each latch is now 2% longer than its qp load (l = 4.25 um
against 4.15 um, about 10 mV at 400 uA). A latch that powers up with the clock
stopped now settles to a defined state in a few nanoseconds, and the ramp
bench passes. The offset is far below the 0.45 V swing and does not move the
divider's toggling range at tt.
