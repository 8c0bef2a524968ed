Decisions without injection in the lock rules
=============================================

The logic bench now reads the decision totals at every clk75 edge against the
decisions the plant gave, and times each lock rise from inj_en and from the last
polarity change. On the design as it stood (commit 24455c4), the bench
(``.venv/bin/python -B -m rtl.tb.run``, Icarus on the bench's plant) gave
failures = 28 in 16 of its 20 cases.

The rules started with the sequencer's TRACK, one clk75 cycle before inj_en
rose, and a decision reaches them four to five reference cycles after its
pulse. The first five decisions they took therefore came from pulses without
injection. They opened the 16-decision ignore window, which closed ten reference
cycles after inj_en, so five injected decisions that the window should have held
back entered the run, the window of sign changes and the totals. They also set
the reference polarity and started its age, and lock rose 254 reference cycles
after inj_en (lock_2g4: inj_en at cycle 1746, lock at 2000). When that stale
polarity differed from the ring's, as in second_state, the first injected pulse
counted as a polarity change and the window held one pulse too many.

A second, smaller fault showed in reference_stops once the marks below were in.
The first pulse after the reference returns is not injected, since the
watchdog's hold keeps inj_en low, yet it still carried the mark of the clk75
cycle in which the reference stopped, and it entered the totals in the pair that
the rules took at the edge where the hold reached the sequencer (cycle 2612 of
that case).

Fix: each decision now carries a mark of whether its pulse was injected, taken
from inj_q in the clk75 cycle that held the pulse, and the rules drop unmarked
decisions. They also take nothing at the edge at which the watchdog sends the
sequencer back to BAND. With the fix the bench passes all 20 cases, and the cold
starts lock at cycle 2006, 260 reference cycles after inj_en (13.27 us after
enable, against 13.2 us before, on the bench's plant).
