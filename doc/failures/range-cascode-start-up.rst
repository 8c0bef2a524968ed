Ring still slowing while the range bench reads f0
=================================================

The range bench read f0 from the kicks scan's free-running stretch, 2 to 5 ns after
the start. A free-running run of the injection deck at tt (band 4, vctl 0.582 V,
refbuf idle, 450 ns, schematic) showed the ring slowing by about 116 ppm between
the 5 to 30 ns window and its settled frequency of 2.39144 GHz, which it reached
only after about 200 ns. Every offset of the range runs was therefore about 0.01%
off, and over a range run's judged cycles (112 to 245 ns) the free-running ring
still slowed by about 15 ppm.

Cause: the start-up from the operating point lifts the cascode line of the ring's
tails (``casc``, 45 kohm of divider on 0.6 pF and the cascodes' gates) by 12.9 mV
within 0.5 ns, through the cascodes' gate capacitance, and the line then relaxes
to its operating point (1.6486 V) with a time constant of about 48 ns. It is not
self-heating: the same run with ``selft=0`` on every npn13G2 drifted the same way
(by 146 ppm) while its frequency sat 0.05% higher. The kit's model card gives an
Nx=1 device a thermal time constant of about 5 ns (``rth`` 11.4 kK/W, ``cth``
0.43 pJ/K).

Fix: every range run starts with the cascode line held below its operating point, by
the step that a 2 ns free-running run measures, through a switch that opens at 15 ps,
before the start-up kick. The start-up then lifts the line onto its settled level. An
``.ic`` on the line did the same with the refbuf's transistors, but with the refbuf's
replayed drive the operating point then failed through gmin and source stepping. Held 12.8 mV below, the ring ran within
5 ppm of 2.39144 GHz from 20 ns on and within 2 ppm from 30 ns on (tt, 120 ns). The
bench reads f0 from 30 to 60 ns of such a run and prints its drift over that window
as ``f0_drift_ppm``.

Still open: the kicks scan starts from the operating point and reads its free
period in the first 5 ns, so its kicks are measured while the line relaxes.
