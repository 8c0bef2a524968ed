Transistor run did not start in lock
====================================

The loop's transistor run (every block as transistors, tt, schematic, band 4)
takes vctl and vc1 from the end of the settling run and must start the ring at the
settling run's lock phase, 78.5 degrees at the pulse centre.

The first build placed a 300 uA, 100 ps kick into s0p at the instant that the
tuning run's kick (into a ring resting at its operating point) predicts for that
phase (``python -m benches.loop --corner tt``). In the whole chip the ring does not
rest at its operating point: s0 swings 0.61 V differential in the first 0.5 ns and
full swing after that, so the kick at 0.96 ns only nudged a running ring. The first
pulse found it at 316 degrees, and in ten reference cycles the phase slid through
286, 261, 220 and 160 degrees, with one reference cycle of 15 ring cycles on s2.

The bench now measures the start instead. A 3.5 ns probe run of the same deck, with
no reference edge inside it, gives the ring's phase against time, and the full run
puts its first reference edge where the first pulse meets the lock phase. The
chip's start-up repeats exactly: s2's crossings in the probe and the full run agree
to 0.001 ps. A transistor run placed this way from the same settling run (run by
hand with the bench's functions, not yet in a whole bench run) met the ring at 79.1
degrees at its first pulse.

The ring was still not held there. The phase fell to 35.1 degrees at the second
pulse and went on through 344, 302, 268 and 233 degrees to a slip, so the chip's
correction at 79 degrees is about -44 degrees a pulse, where the kicks scan and the
behavioural ring give about -1. ph0 to ph4 lost edges in several reference cycles and
ph5 to ph7 in the last one. The kicks scan, whose deck carries neither the top's wire
loads nor the real sampler and dividers, therefore does not describe the ring as
the top holds it. The cause was the sampler's tap load (see "Sampler taps loaded the
ring more than their copies"): the top's ring ran 0.77% slower than the benches'.
