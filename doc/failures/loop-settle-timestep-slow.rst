Settling run stopped at slow on its timestep
============================================

The loop bench at slow (``signoff sim signoff/drynx.toml loop --corner slow``,
commit 8c8906c, schematic) found CAL's code 62 and the rest point at -279.7 ppm,
then stopped 46.5 ns into the settling run: "Timestep too small ... trouble with
xdut.xring.xcopy_s0.xqsw_p.xq1", the steering npn13G2 of the ring's injected stage
that the settling deck keeps as transistors. The deck's largest step was 8.33 ps,
1/50 of the ring's period. The same deck run by hand to 52 ns (other runs beside it):

=========================================  ==========================
change                                     to 52 ns
=========================================  ==========================
none                                       stopped at 39.9 ns, the same device
trtol 1                                    stopped
xmu 0.4                                    stopped
method gear                                ran
largest step 6.25 ps                       ran
=========================================  ==========================

Cause: not found beyond the device named. A trial settling deck with the phase
buffers in full, whose CMOS edges held the step to a few ps, ran its whole settling
run at slow (trial runs before commit ea4574f); with the outputs resting low the
steps grow to the bound around the pulse.

First fix, not enough: the settling deck's largest step became 6.25 ps (1/66.7 of the
period), with its trapezoidal integration kept. In the clean-clone run of commit
674ba7f (schematic) the slow settling run then stopped at 119.9 ns on the same device, with a
timestep of 7.8e-24 s, after CAL's code 62 and a rest point of -180.6 ppm; tt and
fast ran on.

Likely cause, not isolated by a run of its own: the behavioural ring drives the copy's bases through 50 ohm, a
time constant of well under a picosecond, against a step of several. Trapezoidal
integration is not damped at such a node and rings from step to step, and the steering
npn's exponential turns that ringing into the failed steps. Gear integration damps it.

Fix: the settling deck (and CAL's run in it) integrates by gear. The same slow deck
as that clean-clone run, with only gear added, ran its whole 512 ns by hand. The loop
bench with gear (by hand, schematic, the three corners side by side) ran at every corner: at a
6.25 ps step on the tree of commit ee25f3a and at 8.33 ps, 50 points a ring period,
on commit b910eac, and the clean-clone run of commit bd0c5de gave the same figures
at every corner. Under gear the 6.25 ps step took the tt settling run 29 minutes to its verdict, against
23 under trapezoidal in the clean-clone run (other benches beside both), so the step is
8.33 ps again.
CAL's code and the rest point move with the integration by about one code and up to
190 ppm (tt: code 63 and -89.5 ppm under trapezoidal at 6.25 ps, 63 and -279.6 ppm
under gear at 6.25 ps, 62 and -89.5 ppm under gear at 8.33 ps), inside the one trim step
that CAL leaves.
