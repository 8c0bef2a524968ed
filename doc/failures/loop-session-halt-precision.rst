CAL's run halted a few femtoseconds short of its reading
=========================================================

The loop bench at slow with gear integration in the settling deck
(``signoff sim signoff/drynx.toml loop --corner slow``, by hand on the tree of commit
0054793 with that change, schematic) stopped in CAL's run: "the run stopped at
2.03333e-08 s, short of 2.03333e-08 s". The run had gone on normally.

Cause: the driver of a halted transient wrote its halt as ``stop when time >`` the
instant at 6 significant digits, 20.3333 ns for 20.33333 ns, and read the time reached
back through ``print``, which gives 7. The run halted at 20.33332 ns, past the
rounded instant and short of the true one, and the check that a run did not end early
read that as a short run. Under trapezoidal integration no time point had fallen in
that 3 fs gap.

Fix: the halt is written with 15 digits, and every session sets ``numdgt`` to 15, so
that the time and the values it reads carry their full precision. A test halts at
61/30 ns and reads a divider's 2/3 V to 1e-9; it fails with the earlier runner.
