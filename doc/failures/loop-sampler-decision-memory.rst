Sampler's turn depends on its earlier decisions
===============================================

With the dly trim at code 63, the loop bench's rest search at tt (a run of
``python -m benches.loop --corner tt`` by hand, schematic, settling deck,
behavioural ring, tracking pump off, free-running offset ramped from -800 to
+800 ppm in 16 reference cycles) found the timing latch turning from late to early
between two pulses with s2's rising crossing 54.46 and 54.03 ps after samp_clk's
mid-swing, at a ring phase of 80.2 degrees and an offset of -157 ppm. The two
settling runs then started 120 ppm above and below that rest point with the pump
on. Both gave 31 early decisions out of 31: the run started above tracked down
through the rest point to 164 ppm below it, with s2's crossing at 54.84 ps at the
end, and the run started below went on to 404 ppm below it, with the crossing at
55.96 ps.

The same latch read late at 54.46 ps during the ramp and early at 55.96 ps in the
settling run, so its turn moved by at least 1.5 ps between the two runs. The runs
differ in the decisions that came before (late during the ramp, early in the
settling runs) and in the pump, which acts on every decision in the settling runs
and on none during the ramp. Which of the two moves the turn is not found yet: a
ramp in the other direction, and a ramp with the pump on, would tell them apart.

The transistor run that followed (every block as transistors, started from the end
of the run that began above the rest point, ten reference cycles, the ring 190 ppm
below the rest point) read 9 late decisions and 1 early, the right sign for its slow
ring, where the behavioural ring's settling runs read early. The behavioural ring
applies the pulse's correction to all four stages during the pulse, while in the
transistor ring it reaches s2 only some 60 ps after the pulse centre, so the
settling deck's sampler does not see the crossing that the chip's sampler sees.

The clean-clone run of commit 5fb64bc repeated this: its rest search found the turn
at -82.7 ppm, all three settling runs read 31 early and 0 late, and its transistor
run read 9 late and 1 early with the ring 190 ppm below the rest point.
