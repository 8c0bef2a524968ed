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

Fix: the line's settled level is its operating point, since its gates draw no current.
Every range run holds the line there through 0.1 S until 0.9 ns, released to nothing by
1 ns, so the start-up's step goes into the hold and not onto the line. With the line
held so, it stayed within 0.05 mV of its operating point from 0.5 to 4 ns (tt, 4 ns
with the slip monitor). Held instead 12.8 mV below its operating point and released
at 15 ps, the ring ran within 5 ppm of 2.39144 GHz from 20 ns on and within 2 ppm from
30 ns on (tt, 120 ns), but a switch released that early stopped every run that
carries the slip monitor at its first time point, and an ``.ic`` on the line, with
the refbuf's replayed drive, left the operating point to fail through gmin and
source stepping. The bench reads f0 from 30 to 60 ns of a held run and prints its
drift over that window as ``f0_drift_ppm``. In ``python -m benches.range --corner tt``
(commit c432ebd, schematic) f0 read 2.39952 GHz, 196 ppm below the kicks scan's early
reading, with a drift of 8.8 ppm over the window, and the locked runs' phases drifted
by 0.0001 degree a reference cycle.

Still open: the kicks scan starts from the operating point and reads its free
period in the first 5 ns, so its kicks are measured while the line relaxes.
