Degenerated input pair fails the injected ring
==============================================

To bring the ring's load back, the trial two-stage buffer's input pair on the ring got
emitter degeneration (``doc/failures/phbuf-input-pair-ring-load.rst``). On the buffer
bench it stayed about as good as the version without it, but the eight-phase check
(``benches.phbuf_injected --eight``, band 11, 4 and 19 at tt, slow and fast with the
vctl of the earlier check, pw code 1, replayed refbuf, the working tree on top of commit
823111a, schematic) read:

===============  ==========================  ==========================  =========================
input pair       tt                          slow                        fast
===============  ==========================  ==========================  =========================
no degeneration  +5.36 ps, 50.11 to 51.95%   +9.96 ps, 48.29 to 52.06%   -1.63 ps, 50.99 to 51.57%
1.2 kohm         -10.28 ps, 49.41 to 53.19%  -30.59 ps, 41.30 to 55.90%  +1.71 ps, 51.59 to 52.17%
2.4 kohm         -14.83 ps, 47.45 to 53.10%  ph7's edge out of order     +1.87 ps, 51.20 to 51.83%
follower buffer  -8.89 ps, 48.18 to 50.75%   +9.73 ps, 49.82 to 54.37%   -4.43 ps, 49.12 to 50.13%
===============  ==========================  ==========================  =========================

Each entry is the worst adjacent spacing against T/8 and the range of the phases' duty
cycles. The follower buffer's row is the earlier check's
(``doc/failures/phbuf-injected-stage-crossing.rst``). The ring's own worst spacing in
the same runs lay within 6.4 ps wherever the check printed it. The worst pairs are
always ph3 to ph4 and ph7 to ph0, so the buffers on the injected stage move: at slow
with 2.4 kohm, ph0's rising edge came before ph7's in one reference cycle.

Cause: not settled. With degeneration the input pair is linear over most of the ring's
swing, so s0's changed waveform in the pulse's cycle reaches the matched pair and the
single-ended CMOS stages with its shape, where the limiting pair had squared it.

Fix: none kept. The buffer stays as it was.
