Input pair on the ring nodes loads the ring
===========================================

The second differential design puts its first npn pair straight on the ring nodes, with
no followers, so that the pair's common emitter follows s0's common-mode step instead of
a follower's emitter load. With four Nx=1 instances a side, as in the other matched
pairs, the buffer bench's input case (``benches.phbuf``, ``input``, tt, trial netlist on
the working tree on top of commit 823111a, schematic) read 8.7 fF on the input that is
high and 16.75 fF on the one that is low, against 1.91 fF for the follower buffer.

With one Nx=1 instance a side the static figures fell to 2.13 and 4.27 fF at tt, but the
ring still slowed. With eight such buffers the eight-phase check's free run
(``benches.phbuf_injected --eight``, same tree) ran at 2.33357, 2.31675 and 2.35462 GHz
at tt, slow and fast, against 2.40000, 2.39064 and 2.40489 GHz with eight follower
buffers (the same check and tree, same band and vctl), 2.1% to 3.1% slower. Driven at
the ring's swing (0.45 V a side at 2.4 GHz, tt, by hand), the input's load read 5.87 fF
against 2.15 fF for the follower buffer.

Cause: the bases carry the base-collector junctions with the pair's gain behind them,
and the base-emitter junction of the side that is off, with no follower to bootstrap it.
Every ring node drives two buffers, and at slow the top band has 2.7% of margin.

Degeneration in each emitter keeps both sides conducting over the ring's swing, so each
emitter follows its own base. With 2.4 kohm the load at the ring's swing read 2.82 fF
and the eight-buffer free run 2.40382, 2.41060 and 2.40042 GHz at tt, slow and fast, and
with 1.2 kohm 3.73 fF and 2.38487, 2.39044 and 2.38526 GHz. Both degenerated versions
failed the injected ring (``doc/failures/phbuf-degenerated-input-pair.rst``).

Fix: none kept. The buffer stays as it was. An input pair on the ring needs its off side
bootstrapped without giving up the limiting that the injected stage needs.
