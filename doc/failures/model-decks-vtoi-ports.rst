Model decks behind the ring's V-to-I ports
==========================================

After the ring's V-to-I gained its unit line as a port, the model bench at tt (run
by hand on commit 2b14926) stopped in its pump deck, where ngspice refused both V-to-I
instances for too few nodes. The noise deck also fed its stage from the bias cell's
line, not from the unit line that the ring's stages now use.

Fix: the pump and noise decks pass the unit line to the V-to-I, and the noise deck's
stage takes its current from it, as the ring does. The model bench then ran at tt
(commit 8863aad) and at every corner in the clean-clone run of commit b9f9597.
