Band caps lower the ring's swing at slow
========================================

With the band caps 1.6 times larger and their switches at the old widths, the band
bench at slow (``runs/bandA.slow``, schematic, 350 ohm loads and 31 units) printed
a swing of 0.395 V in band 4, the band it chose for 2.4 GHz, and 0.384 V in band 13
for 1.8 GHz, where band 0 had kept 0.41 V. The fast corner gave 0.398 and 0.403 V
(``runs/bandA.fast``). An on bit is a cap in series with its switch, and at slow the
switch's resistance makes that load lossy, so the swing falls with the caps that are
switched in. Scaling the switches by 1.6 gave 0.400 V in band 13 at slow, and scaling
bits 4 and 3 by 1.5 gave 0.411 V, but band 0 then topped at only 3.013 and 2.935 GHz
at slow.

The switches keep their widths, and the load and the unit count rose to 357 ohm and
32 units, which gave 0.402 V in band 13 at slow (``runs/bandB.slow``). That is the
least swing of the bench at any corner; ``ring-vtoi-tail-headroom.rst`` has the next
step.
