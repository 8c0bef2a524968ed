Beat judged as a slip where c(phi) is deep
==========================================

The first version of the range judge called a run a beat only when the phase at
the pulse, sampled once a reference cycle, left no gap wider than 108 degrees on
the circle (a coverage of 0.7). At tt (``python -m benches.range --corner tt``,
schematic, ring at a share of 0.6, deck without the wire loads, band 7) the run
0.907% above f0 was printed as a slip with a coverage of 0.60, although its
phase slipped the same way at every pulse, by 2.85 ring cycles over the judged 20.

Cause: in a beat the phase moves by c(phi) - N delta at each pulse. With c_min at
-113.6 degrees and N delta at 52 degrees, each pulse in the deep part of the curve
moves the phase by about 165 degrees, so one sample a reference cycle cannot fill
the circle, however truly the ring beats.

Fix: a beat is now a slip of at least one whole ring cycle over the judged cycles
in which every pulse moves the phase the same way, and whose samples leave no gap
of half the circle or more. A 2-cycle orbit, which leaves exactly half, and every
other p:q orbit of up to four cycles are sorted out before that. Judged again with
the new rule from the same waveforms, the runs 0.907% above and 1.934% below f0
are beats, and the run 0.725% above, which slips by less than one cycle in the
judged 20, is still a slip.
