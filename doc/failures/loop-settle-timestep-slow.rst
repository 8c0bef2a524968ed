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

Cause: not found beyond the device named. The earlier settling deck, with a
comparator on every phase-buffer output, took steps of a few ps at each of their
edges, and the same pulse never stopped it; with the outputs resting low the steps
grew to the 8.33 ps bound around the pulse.

Fix: the settling deck's largest step is 6.25 ps (1/66.7 of the period), with its
trapezoidal integration kept, the one the tt and fast settling runs used before.
