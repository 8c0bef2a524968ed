Tuning deck's operating point at slow with the 3.5 kohm drop
=============================================================

With the phase buffer's common drop raised from 3 to 3.5 kohm, the loop bench at
slow (``signoff sim signoff/drynx.toml loop --corner slow``, on the tree of commit
5f31ff9, schematic) stopped in its tuning deck at the third vctl point (0.5914 V):
dynamic gmin, true gmin and source stepping failed and the transient operating point
gave "timestep too small". The first two points and the same deck at tt and fast
converged. The same deck by hand, 16 ps of transient each:

=======================================  =================
change                                   operating point
=======================================  =================
3 kohm drop                              converged
3.5 kohm, gminsteps 40                   failed
3.5 kohm, srcsteps 40                    failed
3.5 kohm, without noopiter               failed
3.5 kohm, gmin 1e-11                     converged
3.5 kohm, rshunt 1e12                    converged
=======================================  =================

Cause: not found. The deck's operating point is fragile on the buffers' nodes
(its options line already carried noopiter for a singular matrix in a phase
buffer), and the change of one resistor moved the path of gmin stepping.

Fix: the tuning deck's options give every node 1 pS to ground (``rshunt=1e12``), far
below any device's conductance. In the clean-clone run of commit 674ba7f the tuning
deck converged at every point and corner.
