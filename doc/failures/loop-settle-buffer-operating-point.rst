Settling deck's operating point with the buffers' followers
===========================================================

The settling deck replaces each phase buffer by what the rest of the chip sees of
it. With the differential buffer's whole front end (followers, tails and the npn13G2
pre-amplifier) in the deck, the loop bench at tt (``signoff sim signoff/drynx.toml
loop --corner tt``, commit 020e3c1, schematic, three corners side by side) simulated
107 ns of the settling run in 33 minutes, so the run with its 40 held cycles would
have taken over two hours. The pre-amplifiers add 64 npn13G2 to the deck.

With the followers and tails only, the deck ran at tt, but at fast the rest search's
operating point failed: dynamic gmin, true gmin and source stepping all failed, and
VBIC's temperature limiting received NaN. Trials by hand on that deck (fast, commit
5f31ff9, schematic blocks, 4 ps of transient each):

=======================================================  ==================
phase buffer in the deck                                 operating point
=======================================================  ==================
followers, tails and pre-amplifier, 3 or 3.5 kohm drop   converged
followers and tails, with or without the pair's tail     failed
the same with rshunt 1e9 or 1e10, gmin 1e-9 or 1e-11,    failed
gminsteps or srcsteps 100, or without noopiter
the same under KLU                                       converged
tails only, drains on vcc                                converged (also at slow)
=======================================================  ==================

Cause: not found. The operating point of the whole chip with the behavioural ring
is fragile (``loop-settle-klu-operating-point.rst``), and removing devices moves
the path of gmin stepping as much as adding them; KLU was not kept, since under KLU
the settling deck's transient has stopped at the first pulse before.

Fix: each buffer is its bias-line tails alone, with their drains on vcc so that
they draw the buffer's current, and its output rests low through 200 ohm. The behavioural
ring drives every node through 50 ohm, so the followers' base load moved nothing
there, and the vcc source is ideal. The ring's own load from the real buffers is in
the tuning deck, whose fit the behavioural ring takes.

The comparator of inp and inn that stood on each output, a tanh over 20 mV into
200 ohm, made 5 ps edges on eight outputs that nothing in the deck reads, and the
timestep followed them: 12 ns of the settling deck at tt cost 213 s of CPU with
the comparators and 73 s without (by hand, on the deck that the loop bench wrote on
commit ace9dd1, schematic blocks, other runs beside it). The outputs now rest low.
