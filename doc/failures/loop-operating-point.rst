Whole-chip operating point did not converge
===========================================

The first loop decks stopped before the first time point: ngspice's gmin stepping,
true gmin stepping and source stepping all failed, then the transient operating
point gave up in the bias cell's unit HBT. The same blocks converged one at a time,
and the whole chip converged with either the charge pump or the dividers left out,
so no single block was at fault. A .ic on an inner node (the filter's vc1) failed
in the same way even where the chip converged without it.

The loop deck now sets option noopiter, which skips the first plain Newton
iterations, and with it the operating point of the whole chip converges at tt,
slow and fast. The preset vctl is given as .ic on the vctl port only; vc1 follows
it through R1 in the operating point, because C1 carries no current there.
