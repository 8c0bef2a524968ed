Loop session: every node saved
==============================

The first session's ngspice grew to 2.6 GB by 400 ns (tt, schematic). The session halts the
transient with ``stop when`` and clears the old stop with ``delete all`` before each one,
and ``delete all`` also removes the deck's ``.save``, so the transient kept every node of the
whole deck, about 6000 vectors.

Fix: ``spice.Session`` takes the vectors to keep and saves them just before the transient
starts, after the first ``delete all``; the saved set is fixed from then on.
