Pulses leaving the ring fast between them
=========================================

In lock each pulse must also take back whatever the pulses leave in the ring's
frequency between them. In the whole transistor deck's CAL state (injection on, pumps
off, vctl held) the ring ran 850, 740 and 200 ppm above its free run at the same vctl
at tt, slow and fast (``doc/failures/loop-cal-code-gap.rst``). CAL aligns the sampler
with the ring held at N f_ref, so at the tracking loop's rest every pulse takes back
360 x 16 x that share in degrees, 4.9 degrees at tt, where the spur budget allows 1.15.

How it was traced
-----------------

Runs by hand at tt on the injection deck with the refbuf replayed (schematic, the
working tree on top of commit e3f2425, band 11, vctl 0.56630 V, pw code 1). Each run
holds the cascode line at its operating point through the start-up, as the range bench
does, runs free to 40 ns, then takes a pulse every reference period for ten periods,
with the reference falling half a period after each edge as in lock. The figure is the
mean frequency of s2 from 1 ns after each pulse centre to the next pulse, over the last
four intervals, against the free run from 20 to 40 ns. A node is held by 10 S to its
operating point for the whole run. The falling-edge record is the replayed drive's
window around the reference's falling edge, which can be held at its idle level. Except
where marked, the reference's edges set breakpoints, as in every bench.

.. list-table::
   :header-rows: 1

   * - run
     - points a ring cycle
     - ppm
   * - as built
     - 50
     - +699
   * - as built
     - 200
     - +538
   * - as built, the reference's edges set no breakpoints
     - 50
     - +531
   * - falling-edge record held, both lines
     - 50
     - +238
   * - falling-edge record held, inj_n only
     - 50
     - +241
   * - falling-edge record held, inj_p only
     - 50
     - +696
   * - as built, unit held
     - 200
     - +433
   * - falling-edge record held
     - 200
     - +92
   * - falling-edge record held, unit held
     - 200
     - -13
   * - falling-edge record held, casc held
     - 200
     - +93
   * - falling-edge record held, sw_bias, cc_bias and ibias_ring held
     - 200
     - +102

Two nodes carry it. The instantaneous frequency after each pulse, crossing by crossing,
shows where.

1. inj_n between pulses. The reference's falling edge resets the refbuf's lead and then
   its trail, 0.47 and 1.16 ns after the edge at tt, and each reset reaches inj_n through
   the output nand's gate-drain capacitance: -22 and +20 mV on the line's recorded
   source, about 15 and 11 fC through its 89 ohm idle output. The normal switch passes
   each to s0's tail, and in lock the two advanced the ring by 2.4e-3 and 2.9e-3 cycles
   a period, about 430 ppm. The same resets on inj_p move nothing, because the steer
   switch stays far below its threshold.
2. The tail units' shared unit line. During each pulse s0's tail node drops from 0.30 to
   0.24 V, where the pulsed units are near triode, and their gate-drain capacitance pulls
   the line down by 2.5 mV for the pulse. The diode that holds the line makes up the
   charge between pulses, so the line sits 55 to 74 uV above its free level there (22 uV
   below it over a whole cycle), and every stage's fixed units carry more current: about
   +130 ppm, the +92 above against a free ring that itself slowed by 35 ppm over the same
   time. The cascode line moved by -20 uV and the tuning lines by 1 uV or less, and
   holding them changed nothing. Self-heating settles within about 6 ns and was not
   part of it.

The rest of the 50-point figure is numerical (``doc/failures/kicks-lock-breakpoints.rst``).

In the whole transistor deck the sampler adds a third. The deck was run at tt in the
CAL state with the buffers on (band 11, vctl held at 0.5692 V through 10 ohm, dly 63,
200 points a ring cycle, 13 reference cycles), once with injection on and once with it
off, and the ring's frequency between pulses in the first is read against the second's
over the same intervals. With the refbuf fixed below and s0's pulsed units alone on
their own line, the ring ran +145 ppm off, +36 ppm with samp_clk held low and +48 ppm
with ibias_smp held at its operating point. The latches' clock switches kick ibias_smp
at every sample, the line makes up the charge between samples as the unit line did,
and the tap followers on s1 and s3 run at another current there.

Fix
---

In the refbuf, lead's fall and trail's rise, the two reset edges, are slow, and a small
inverter on each splitter drives the reset's complement onto inj_n through 18.5 and
6.1 fF of cmim, which take the charge back. The remaining glitch on inj_n is -1.6 to
+1.5 mV at the lead's reset and -4.2 to +4.0 mV at the trail's at tt (at most 4.2 mV at
slow and 6.8 mV at fast). The pulse at pw code 1 came out 6.5 ps narrower at tt
(216.1 ps against 222.6 ps).

In the ring, s0's fixed units take their gates from their own line, fed from the unit
line through 2.1 kohm of rppd and held by 6.7 pF of cmim. The other stages stay on the
shared line, which the dip no longer reaches. With 3.4 pF the ring ran about 25 ppm
further off at tt.

In the sampler, the four tap followers take their tails' gates from their own line,
filtered from ibias_smp by 25 kohm of rppd and 2 pF of cmim.

The injection deck at each corner, 50 points a ring cycle with the reference's edges
setting no breakpoints and the replay's record lengthened as in
``doc/failures/replay-record-slow-reset.rst``, read over the last four of nine intervals.
The as-built runs are the trace's (free to 40 ns); with the fixes the run is the kicks
bench's own lock train (``kicks.lock_train``, free to 30 ns).

.. list-table::
   :header-rows: 1

   * - corner
     - band, vctl
     - as built
     - with the fixes
   * - tt
     - 11, 0.56630 V
     - +544 ppm
     - +21 ppm
   * - slow
     - 4, 0.53948 V
     - +569 ppm
     - +9 ppm
   * - fast
     - 19, 0.59434 V
     - +94 ppm
     - -42 ppm

With the fixes the reading still rises by about 3 ppm a reference cycle at the end of
the train at tt and slow.

The whole deck at tt in the CAL state with the buffers on, as above, read over the last
four of twelve intervals: +590 ppm with the blocks as built and +72 ppm with all three
fixes, where the reading rose by less than 1 ppm over the last interval. With the final
blocks the whole deck's free ring at the same vctl ran 107 ppm below its run with the
first form of the fixes. The two changes in between, the sampler's filter and s0's kept
units on the ring's own line, were not run apart.

The whole deck at fast
----------------------

In the loop session at fast the after-effect read -289.2 ppm (clean-clone run of commit
7734657) against the free run that the session reads from 18 to 28 ns. That reference was
wrong. The whole deck was run free at fast for 300 ns (schematic, the blocks of commit
823111a, buffers on, reference running, injection off, vctl held at the session's 0.589287 V
and then at its correction, 0.589128 V, from 28 ns). Its frequency against N f_ref, in 10 ns
windows, was +288 ppm at 10 ns, -0.1 ppm at 20 ns, -124 ppm at 30 ns and -171 to -175 ppm from
50 to 70 ns, and then swung between -160 and -505 ppm with a period of about 88 ns, while every
bias line held within 0.1 mV. A line fitted over 30 to 300 ns gives -300.2 ppm, against
+62.4 ppm over 18 to 28 ns. Cycle by cycle, six ring cycles of each half reference period ran
0.14 ps long and the two at the reference's edge ran short by an amount that moved as the
ring slid against the reference; whether that is coupling from the reference's edges or the
integration restarting at their breakpoints was not separated.

The session now reads the after-effect's free run at its end: injection and tracking off,
vctl and vc1 held where TRACK left them, read from 20 ns after the last pulse over the
remaining 33 ns, where the ring stays within a few degrees of its lock phase against the
reference. With that reference the after-effect is +47.95 ppm at tt and -334.70 ppm at fast
(loop bench, schematic, the working tree on top of commit 823111a), where the same session
read -510.60 ppm against the early free run. At fast it is still past 200 ppm, and its node
in the whole deck is not traced.
