Buffer bench's operating point under KLU
========================================

With the stand-in's loads on their own supply, for the common-mode case, the buffer
bench's 600 MHz divider drive at tt lost its operating point under KLU: dynamic gmin
stepping, true gmin stepping and source stepping all stopped on singular pivots in the
complementary buffer, and the transient began from its own operating point (present
buffer, the working tree on top of commit e3f2425, schematic). A trial buffer's
2.4 GHz drive at slow failed the same way.

Fix: the bench deck runs with ``.option noopiter`` and without KLU, as the other decks of
``doc/failures/op-singular-pivot.rst`` do. Every drive case then converged at tt, slow
and fast, with the present buffer and with the trials, at about the same CPU time a case
(13 to 28 s).
