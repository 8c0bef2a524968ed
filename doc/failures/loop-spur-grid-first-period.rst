Loop session: the spur segment's breakpoint grid stopped after one step
=======================================================================

The spur segment at slow is meant to run at 200 points a ring cycle, forced by a pulse
source whose corners fall every T/200. The source was written as a pulse whose rise and fall
fill its period (rise = fall = h, no top, period 2h). ngspice-45 sets breakpoints for such a
pulse over its first period only: on a resistor, that pulse gave no time points after its
first period beyond the default step, while a pulse with rise, top and fall of 2.5 ps in a
10 ps period gave a breakpoint at every corner (short decks by hand). The spur segment of the
clean-clone run of commit 7734657 therefore ran at the session's own 50 points a ring cycle,
and its -41.48 dBc at slow was read at that step.

A first fix (rise, top and fall of h each in a period of 4h, from the spur segment's
reference edge) stopped the slow session with "timestep too small" 3.33 ns into the segment,
in s0's switching pair: a grid corner fell on the reference's falling edge, 1600 steps after
its rising one, so two breakpoints lay 1e-23 s apart.

Fix: the grid's corners fall every h, half a step off the reference's own corners, and the
pulse stops after the spur segment's cycles, so the late free run after it goes back to 50
points. After each breakpoint ngspice takes a small first step and grows from there: on a
test deck by hand with corners 5 ps apart the largest step was 2.66 ps. The analysis reads the
largest step inside the segment and takes no spur figure when it passes T/200, and tests read
the pulse line's corners.

The grid first ended with the segment's four reference cycles, while the spur is read on the
64 rising edges from the first pulse's centre, 0.74 ns after its reference edge at slow. The
last steps of that window were 8.33 ps, so the analysis took no figure (slow, schematic, the
working tree on top of commit 823111a; the worst phase read -40.76 dBc from the same table
with the step check left out). The grid now outlasts the segment by a quarter of a
reference period.
