Single-ended CMOS path of the two-stage buffer at slow
======================================================

The two-stage trial buffers (input pair on the ring, matched pair behind it, then one
side's self-biased inverter and two inverters to the output) leave the common-mode case
open at tt and slow. With the degenerated input pair the buffer bench
(``benches.phbuf``, ``cm_2g4``, the working tree on top of commit 823111a, schematic)
reads +0.70, +1.08 and +2.73 ps at fast, tt and slow, against 1 ps. The bench's own
differential input moves by up to 0.08, 0.17 and 0.78 ps in the same runs.

Probe runs at slow on the version without degeneration show where the rest comes from.
The differential crossings of both CML stages and of the input inverters move by 0.4 to
0.8 ps, about as much as the input does. The input inverter's single-ended crossing
moves by +1.17 ps on its rising edge and -0.34 ps on its falling edge, and the output's
by +2.47 and -1.36 ps, so the single-ended stages see the pulse as a shift of their
threshold. In the degenerated version the pulse moves the high and low levels of cp and
gcp by about 2 mV.

=========================================================  =====  =====  =====  ================
CMOS stages behind the CML stages                          fast   tt     slow   delay at 2.4 GHz
=========================================================  =====  =====  =====  ================
regenerative stage and weak cross-coupled pair, as before  +0.83  +1.14  +1.92  227, 285, 353 ps
input inverter, then two inverters                         +0.87  +1.26  +2.47  206, 250, 302 ps
as above, weak cross-coupled pair on both second stages                  +2.40
as the second, degenerated input pair                      +0.70  +1.08  +2.73  224, 274, 332 ps
=========================================================  =====  =====  =====  ================

The moves are the bench's worst in ps, the delays the rising edge's at fast, tt and
slow. The first three rows have the input pair without degeneration, which loads the
ring too much (``doc/failures/phbuf-input-pair-ring-load.rst``).

Cause: not found. The CML stages follow the differential crossing within the input's own
move, and what is left is made in the stages that threshold one side.

Fix: none kept. The regenerative stage cuts the slow figure by a fifth but costs its 50
ps of delay. A converter that combines both sides at full swing without a latch is the
next thing to try.
