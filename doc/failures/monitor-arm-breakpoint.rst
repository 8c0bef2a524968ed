Slip monitor's arming step moved the ring's crossings
=====================================================

The slip monitor in the range bench's injected runs first took its arming step from
a PWL source. A run at tt 1.2% above f0 (schematic, replayed refbuf, armed from the
third reference cycle, run by hand) kept its rising crossings of s2 identical to a
run without the monitor up to the arming instant, and from there on they differed
by up to 0.6 ps.

Cause: the PWL source's two corners are breakpoints, which cut the step and the
order for the whole circuit. The monitor's bridges and flip-flops themselves added
no time point.

Fix: the arming step comes from a filesource table, which sets no breakpoint. The
same run with the monitor then kept every crossing within 0.5 fs of the run without
it until the monitor stopped it.
