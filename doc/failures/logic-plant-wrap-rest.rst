Logic plant with no rest past the wrap
======================================

The first plant for the cases with the ring past the correction curve's wrap used
a sawtooth, c = -beta fold(phi - zero), whose jump lies half a cycle from the
zero. The tracking loop's second rest lies there too: the timing latch's turn
half a cycle from the zero, with the polarity inverted, 0.003 cycles below the
jump at tt with dly at code 30. Run alone by hand in TRACK at tt and moved there,
the plant's phase wandered between 0.65 and 0.74 cycles with nine in ten of the
last 300 decisions early; with the held harmonic kept, a second try overshot the
jump within 30 reference cycles and stayed on one side of it. The folded curve
also left open whether a pulse there lets 16 or 17 ring cycles through. The
bench's ``wrap_in_track`` and ``wrap_in_lock`` cases could not show the rest
either, since the logic leaves TRACK and LOCK within 18 reference cycles.

The plant's curve now falls from the advance extreme, 0.3 cycles before the zero,
to its turn a whole cycle later, as the kicks scan shows the ring's branch, so the
second rest lies on a smooth stretch 0.2 cycles from the turn. The plant also
keeps the harmonic it held at the last pulse while a shift within 0.75 cycles of
the wrap gives it, as the ring's 1:1 lock counted runs on past the wrap. A test of
the plant holds the ring there for 600 reference cycles at tt: the other state's
polarity throughout, more than 100 sign changes in the last 300 decisions, 16 ring
cycles a reference cycle and the free run 3.1% fast. The two cases now check that
every injected pulse after the move reads the other state.
