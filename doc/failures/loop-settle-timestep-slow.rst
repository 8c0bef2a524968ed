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
fast ran on. Gear integration, which also passed the 52 ns trial, was not tried
over a whole run. Not fixed: the slow settling run and the rows it feeds stay open.
Two ways are open, neither built: a pulse edge that the ring's copy of the injected
stage can follow at a larger step, or gear integration over the whole run.
