Differential buffer loaded the ring less than the earlier one
=============================================================

The ring benches model each phase buffer's input by the ``bench_buffer_input``
stand-in: follower, two-unit tail and the earlier buffer's coupling capacitor into an
estimate of its inverter. The new buffer keeps the same follower and tail, but its
followers drive the pre-amplifier's bases instead of a coupling capacitor. In the
injection deck with real buffers in place of the stand-ins for ph0, ph4 and ph2
(``benches.phbuf_injected``'s free run, tt, band 11, vctl 0.5663 V, replayed
refbuf, cascode line held as in the range bench, trial netlists on top of commit
9243b9a), the free-running ring ran at these frequencies:

===============================================  =============
loads on s0p, s0n, s2p and s2n                   f0 at tt
===============================================  =============
stand-ins only                                   2.39911 GHz
earlier buffer                                   2.39999 GHz
new buffer, four pairs a side, no emitter load   2.40198 GHz
new buffer, two pairs a side, 2 fF at emitters   2.40508 GHz
new buffer, four pairs a side, 2.8 fF            2.39999 GHz
===============================================  =============

Cause: the follower's input admittance depends on what its emitter drives, and the
pair's bases are a lighter emitter load than the coupling capacitor was. Two pairs a
side, which matched better, made the ring faster still.

Fix: the pair keeps four instances a side and each follower's emitter carries 2.8 fF
of cap_cmim, which brings the ring back to the earlier buffer's frequency at tt, so the
stand-ins stay as they are. The match is not exact over corners: at slow (band 4,
vctl 0.5395 V) the ring with the new buffers ran at 2.39702 GHz against 2.40117 GHz
with the earlier ones, 1730 ppm slower with three buffers.
