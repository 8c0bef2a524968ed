Sampler ramp bench stopped by the simulator
===========================================

The ramp bench (vcc from 0 to its corner value in 1 us with the bias lines at 0 V, then
bias and clocks on) failed three ways before it ran. The operating point found the clock
latch balanced at mid-rail, and its later resolution while vcc was still near 0 V stopped
the run at the slow corner. With the run started from all nodes at 0 V (``uic``), the
balanced slave latches, never clocked and fed with perfectly equal inputs, made trap
integration ring at 1 ns steps until the step collapsed. The bench now starts from 0 V,
keeps the step under 100 ps, gives the ring stand-in a 1 % static input so that no latch
is left on its metastable point, and sets ``reltol=1e-4``, without which the slow corner
still stops with "timestep too small" at the first clock. None of this changes the block.
