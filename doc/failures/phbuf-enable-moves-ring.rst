Phase buffer enable moves the ring by 1.9%
==========================================

The logic holds buf_en low from BIAS through CAL and raises it as TRACK begins.
The tuning deck at tt (band 11, vctl 0.5638 V, the blocks of commit 0401ec5,
schematic) ran the ring at 2.40003 GHz with the eight buffers enabled and at
2.35461 GHz with them disabled, 1.9% slower. A ring that ACQ and CAL centre at
N f_ref with the buffers off therefore runs 1.9% fast of it once TRACK turns them
on, beyond the plus edge of the locking range at tt (+1.49%). A user who clears the
buffer enable in LOCK moves the ring as far.

Cause: the enable switches off the tails of the buffers' input followers. An off
follower no longer bootstraps its base capacitance, and each ring node then sees
the follower's base-emitter capacitance in series with the coupling capacitor.

The whole transistor deck of ``make cal-check`` showed the same shift: its free run
with the buffers off read 19789 ppm below the tuning deck's curve, which was fitted
with them on.

Fix: the input followers and the npn pre-amplifier, everything ahead of the crossing
into the 1.2 V domain, take the bias line directly and stay biased whatever the
enable, so the ring's load does not depend on it; the enable gates only the CMOS
stages, through the clamps on their coupling nodes. A disabled buffer draws about
355 uA from vcc (the buffer bench's disabled ramp, tt, commit ba59d6b, schematic).

With the fix, ``make cal-check`` at tt (commit 8c8906c, schematic) read the whole
transistor deck's free run with the buffers off 513 ppm below the tuning deck's
curve, against 19789 ppm before; the rest of that gap was not traced.

Later, in the whole transistor deck at tt (by hand on the tree of commit d505190,
schematic, ten cycles at vctl 0.56671 V), enabling the eight buffers still slowed the
ring by about 830 ppm without injection and 750 ppm with it, about a twentieth of the
shift before the fix (``doc/failures/loop-cal-code-gap.rst``). Not traced further.
