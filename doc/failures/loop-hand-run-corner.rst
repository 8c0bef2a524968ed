Loop decks at tt in a run by hand
=================================

``python -m benches.loop --corner fast`` ran its kicks, tuning and preset decks at
fast, but the rest search, the settling run and the transistor run at tt. Those three
called the ngspice runner without a corner, and outside sign-off the runner falls
back to ``SIGNOFF_CORNER``, or tt when it is unset. The run showed it as a pulse
124 ps wide and 531 ps after its reference edge in the settling deck, against 84 ps
and 410 ps in the kicks' deck at the same pw code, and a printed pulse-centre error
of 120.7 ps (the same run gave 0.03 ps at tt). Sign-off writes the corner's header
itself, so its runs were not affected.

Fix: the three runs take the bench's corner. The run at fast was not repeated.
