A time point written twice
==========================

A ring_lock run at slow (band 0, vctl 0.8536 V, reference 0.84% above f0) stopped with "t is not strictly increasing": ngspice's wrdata had written the
stop time, 136.55 ns, on two rows. The measurement code rightly refuses a time axis
that does not rise.

Fix: the bench runner's table reader keeps the later of two rows at one time and
still refuses a time axis that runs backwards. Runs without a repeated row read as
before.
