Phase buffer edges follow the injected stage's common mode
==========================================================

The buffer bench's common-mode case (``benches.phbuf``, ``cm_2g4``) lowers the common
mode of the ring stand-in by 150 mV for 220 ps through its loads, over a rising crossing,
a falling crossing and between them, and compares every edge of both buffers within
4 ns with the same run without the pulse. The differential input crossing moves by at
most 0.29, 0.89 and 0.15 ps at tt, slow and fast, so the drive itself stays clean. With
the present buffer (the working tree on top of commit e3f2425, schematic) the edges move
by up to +18.60, +22.70 and +16.96 ps at tt, slow and fast, against a limit of 1 ps.

Probing the buffer's nodes in the same case at tt (runs by hand, schematic) shows where
the common mode turns into timing. The followers' differential crossing moves by up to
4.6 ps, the pre-amplifier's by up to 6.7 ps, and the self-biased inverters, each
thresholding one side, multiply that to the 18.6 ps at the output.

Cause: there are two. The inverters each threshold one side, and the weak cross-coupled
pair cannot combine them. Below that, every stage whose operating current the common
mode changes moves the differential crossing. A follower loses the current that its
emitter load needs to follow the falling common mode, its delay grows with it, and both
sides are delayed alike, so the crossing moves. In follower-only runs by hand at tt
(linear emitter loads in place of the buffer) the move grew with the emitter load and
fell with the tail current: 0.3 ps with no load, 2.2 ps with 10 fF and 6.4 ps with
20 fF on two units, 0.9 ps with 10 fF on four units. The pre-amplifier's common emitter
does the same to the pair's current as it follows the step.

Fix, not found yet. Trial buffers that combine both sides in an NMOS pair with a
mirror load before any single-ended threshold, on the followers directly or behind the
npn pair, brought the bench's move down to 8.6 to 16 ps, and none reached 1 ps within
the buffer's 1.5 mW (``doc/failures/phbuf-follower-coupled-converter.rst``). The
followers alone account for 1.1 to 4.6 ps of it at up to three units of current, so a
design that meets 1 ps needs more follower current than the power budget leaves, or a
smaller common-mode step on s0. The buffer stays as it was, and the row of the common-mode
case stays open.
