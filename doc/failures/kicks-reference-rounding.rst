Reference edges rounded to six digits
=====================================

The injection deck's reference PWL wrote its instants with six significant digits.
An edge 245 ns into a run, where the range bench's last reference cycles lie once it
builds its reference from edges, then moves by up to 0.5 ps, about 0.4 degree of
the ring, and the kicks scan's edges, up to 100 ns, by up to 0.05 ps. The range
bench had used a PULSE source until then, so no range figure carried the error. A
test of the range bench's square wave failed on it.

Fix: the PWL keeps twelve digits.
