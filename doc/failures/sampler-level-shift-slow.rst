Sampler decision reaches the gates after the window opens at slow
=================================================================

Symptom
-------

The sampler bench at slow (the working tree on top of commit 823111a, schematic) stopped
in its first sign run with "early and late together": in the cycle after a late
decision the timing latch's CMOS output A rose 1.70 ns after samp_clk, while the
early/late window had opened at 1.54 ns, so a late pulse of about 0.2 ns came before
the early one. At tt A rose 0.83 ns after samp_clk (window at 1.20 ns) and at fast
0.58 ns (window at 0.92 ns).

Cause
-----

The slave had resolved by 0.85 ns. The converter's mirror output then took about 0.8 ns
to cross the first inverter's threshold. At slow the 3 um PMOS mirror needed 0.77 V of
gate, which left its diode node at 0.37 V, and the hv pair's common source sat at
0.24 V, so the pair had only about 0.13 V of drain and ran in triode. Its current split
hardly followed the 0.19 V input, and the mirror output moved by a few microamps. A
4 um pair widened to 16 um made it worse (A never rose within the window), because the
common source rose with the lower gate drop.

Delaying the window instead (the start RC's rppd from 16 to 21 um) cleared the sign
runs, but the start RC then no longer recovered within a reference cycle at slow, and
the window opened 95 ps earlier in the third cycle of a run than in the second.

Fix
---

The mirror PMOS devices are 5 um instead of 3 um, at the same 0.26 um length. In the
sign runs at slow (short runs of the sampler bench's deck, schematic), A rose 1.36 ns
and fell 1.36 ns after samp_clk against the window's 1.53 ns. At 8 um it rose at
1.29 ns but fell at 1.46 ns, and at 12 um it rose at 1.30 ns.

The converter's two followers then went to half a unit (25 uA each) to cut the
sampler's power. In the sampler bench at slow with the final block (the working tree on
top of commit 823111a, schematic) A rises 1.38 to 1.42 ns after samp_clk and falls 1.30
to 1.38 ns after it, and the window opens at 1.53 to 1.57 ns, so the narrowest margin
is 113 ps. At tt and fast the narrowest margins are 255 and 218 ps, both on A's fall.
