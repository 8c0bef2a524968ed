The injected stage's own crossing sits off the phase grid
=========================================================

The eight-phase check (``benches.phbuf_injected --eight``) puts eight real buffers on
the injected ring, locks it at N f_ref = f0 with the refbuf's output replayed, and reads
every rising edge of ph0 to ph7 over 20 whole reference cycles against T/8. It also
reads the ring's own eight crossings (s0 to s3 rising, then falling) the same way.

With the present buffers (the working tree on top of commit e3f2425, schematic, as it
stood with the ring's and the refbuf's after-effect changes then in it) the check read:

=======  ======================  ================  ================
corner   phases' worst spacing   ring's own worst  duty cycles
=======  ======================  ================  ================
tt       -8.89 ps, ph0 to ph1    +6.04 ps          48.18 to 50.75%
slow     +9.73 ps, ph3 to ph4    -6.24 ps          49.82 to 54.37%
fast     -4.43 ps, ph0 to ph1    +1.71 ps          49.12 to 50.13%
=======  ======================  ================  ================

An earlier run at tt, before those changes, read 11.46 ps for the phases and 5.01 ps for
the ring.

Cause: at tt and slow the ring's error sits wholly in the first ring cycle of each
pulse. There the
pulse drives s0, so s0's falling crossing comes 5.0 to 6.0 ps late after s3's rising
one and its rising crossing 3.8 to 6.4 ps early after s3's falling one. Every other
spacing of the ring stays within 0.8 ps. The buffers on s0 (ph0 and ph4) carry that
error and add their own response to the pulse's common mode
(``doc/failures/phbuf-common-mode-pulse.rst``), which is why the worst pairs are always
ph3 to ph4, ph7 to ph0 or ph0 to ph1.

Fix: none in the buffer. A buffer that follows the differential crossing exactly would
still read the ring's 6 ps at tt and slow, more than the specification's 5 ps, so the
spacing row cannot be met there by the buffers alone while the injected stage's crossing
moves this much within its pulse. The check prints the ring's figure beside the
phases', so that the two can be told apart.
