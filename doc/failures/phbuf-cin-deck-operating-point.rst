Input capacitance deck without an operating point
=================================================

With the input pair on the buffer's inputs, the buffer bench's input case
(``phbuf_cin.sp``) lost its operating point at tt and slow: gmin and source stepping
failed after "The temperature limiting function received NaN" from the npn13G2 of the
input pair (the working tree on top of commit 823111a, schematic). ``.option noopiter``
and ``rshunt`` did not help.

Cause: the deck drove the bases straight from ideal sources at vcc and vcc - 0.45 V, so
nothing in the iterations bounded the pair's base current, and its self-heating
diverged. The follower buffer converged with the same sources.

Fix: each source drives its input through 200 ohm, as a ring node would. The trial
buffers' case then converged at every corner. With the follower buffer the readings
moved by 0.1% to 0.4%, through the inputs' own conductance: 1.916 and 1.918 fF at tt,
2.280 and 2.288 fF at slow and 1.693 and 1.673 fF at fast, against 1.912, 1.913, 2.273,
2.280, 1.691 and 1.670 fF straight from the sources (``benches.phbuf``, ``input``, the
working tree on top of commit 823111a and the earlier runs, schematic).
