Injection strength of s0 too weak for 70 degrees of advance
============================================================

In the first build the pulse steered the whole of s0's tail into the dump cascode
on s0n. That forced s0 for the length of the pulse, and the correction curve
c(phi) became a sawtooth with a jump: runts on s0 where the pulse landed between
about 170 and 215 degrees, beta above 2 before the upper edge (period doubling
near +1.2% at tt), and 31:2 and 33:2 orbits beside the range instead of a beat.

The ring now splits the switching pair's 16 fixed tail units of every stage into
a pulsed part and a kept part (the ring's ``pulsed`` parameter). Only the pulsed
units pass the injection switches, so the pulse steers a set share of the stage
current, while the kept units, the latch tail and the vctl units always feed the
pair. Every stage carries the same switches, dump and balance cascodes, sized
per pulsed unit, so the stages stay equally loaded. The goal was a share that
gives a smooth c(phi), beta between 0 and 2 across the range, no runt on s0 in
any lock state, and at least 70 degrees of advance and of retard at slow.

Attempts
--------

Kicks scans through the refbuf at tt (``python -m benches.kicks --corner tt
--band 7 --vctl 0.6 --pw 1 --pulsed P``, schematic). pw code 1 gives an 86 ps
pulse at inj_p, which is the code nearest the middle of T/8 to T/4. The ring ran
free at 2.41 to 2.47 GHz, because the switch widths follow the share. The map's
range is the model's locking range from the scan. Phases closer than 1 degree
are averaged into one point. The scans at 0.48 and 0.6 asked for 40 phases on
two workers, to save time.

.. list-table::
   :header-rows: 1

   * - pulsed units (share)
     - phases
     - c_max, c_min (degrees)
     - stable zeros (beta)
     - runts on s0
     - map's range
   * - 8 (0.32)
     - 69
     - +19.7, -57.0
     - 82.5 (0.49), 331.2 (0.16)
     - none
     - +0.34%, -0.98%
   * - 12 (0.48)
     - 40
     - +29.8, -93.3
     - 81.9 (0.64), 331.5 (0.38)
     - 2, at 200 degrees
     - +0.52%, -1.60%
   * - 15 (0.60)
     - 38
     - +42.1, -110.5
     - 81.5 (0.92), 330.1 (0.53)
     - 4, from 208 to 229 degrees
     - +0.74%, -1.88%

The retard grows with the share and passes 70 degrees at 0.48. The advance
does not: it grows by about 7 degrees for every tenth of the stage current, which
extrapolates to about 65 degrees at tt for the whole tail with this pulse, and
less at slow. No share meets the 70 degrees of advance at slow, and the kicks
put the upper edge below the specification's +1% at tt for every share tried.

Cause
-----

The dump pulls s0n down, so the pulse can only push s0 positive. It retards the
ring when it lands on s0's high half-cycle, because it holds s0 up past its
falling crossing for as long as it lasts. It advances the ring only on the low
half-cycle, and there a share under half only brings s0 closer to zero. Near
s0's rising crossing the pair already carries its current into s0n, and the
pulse then changes nothing at all. A share over half makes s0 cross early, but
the ring keeps the advance only where s1 can follow within the pulse, and where
it cannot, s0 falls back and leaves a runt. The jump of c(phi) from its minimum to
its maximum, between about 208 and 243 degrees at a share of 0.6, is where that
happens.

Status
------

A ring with 15 pulsed units (a share of 0.6), the largest that this tail gives,
was measured by the ``range`` bench at tt and slow (schematic). Its deck
has carried the top level's estimated wire loads since the slow run; the slow run
and the design scans above were made without them.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow, no wire loads
   * - band, vctl, pw code (pulse at inj_p)
     - 4, 0.582 V, 1 (82.8 ps)
     - 0, 0.771 V, 0 (93.6 ps)
   * - f0
     - 2.39985 GHz
     - 2.39998 GHz
   * - kicks: phases, c_max, c_min (degrees)
     - 71, +37.5, -110.0
     - 71, +30.0, -103.6
   * - stable zeros (beta)
     - 83.1 (0.95), 324.8 (0.49)
     - 70.9 (0.56), 302.5 (0.39)
   * - runts on s0 in the scan
     - from 208 to 233 degrees
     - from 200 to 234 degrees
   * - map's edges
     - +0.655%, -1.874%
     - +0.523%, -1.767%
   * - runs and kinds
     - lock at +0.491%, +0.655% and -1.405%, beats at +0.818% and -1.874%, a 49:3 orbit at -2.342%
     - lock at +0.392% and -1.767%, beats at +0.523%, +0.654% and -2.208%
   * - edges by bisection
     - +0.736% (step 0.082), -1.639% (step 0.234)
     - +0.458% (step 0.065), -1.987% (step 0.221)
   * - beat extremes, method gap
     - +0.616% and -1.651% from the beat at +0.818%, 16.4%
     - +0.454% and -1.057% from the beat at +0.523%, 46.8%
   * - CPU, wall time on 4 workers
     - 5064 s, 35 minutes
     - 5011 s, 30 minutes

In every locked run s0 made no runt over the judged cycles, and just outside the
range the ring beats on both sides, where the first build fell into 31:2 and 33:2
orbits. Farther out, 2.3% below f0 at tt, it still falls into a 49:3 orbit. The map's edges fall within the bisection's step. No beat reads both
extremes well: the reference-cycle means sample the extreme beyond the run's own
edge densely, but cross the far one in steps of about 150 degrees and miss its
narrow peak. At slow the beat at -2.208% gives +0.181% and -1.646%. An earlier tt
run without the wire loads (band 7) found edges of +0.635% and -1.692%.

The upper edge is well inside the specification's +1% at both corners, so the
binding locking range rows fail with this ring, where the first build read about
+1.2% at tt and +1.09% at slow. The 70 degrees of advance needs a different
injection, for instance a pulse on both halves of s0 that pushes s0 towards the
state that comes next, or a stronger stage s1, and neither is built.

The first build's full-tail steer was put back for one clean-clone run, because
its upper edge had read about +1.2% at tt. Its kicks shift the ring by half a
cycle or more next to the jump, which the model's correction curve refuses as a
shift that cannot be told from a slip, so the ``range``, ``model`` and ``loop``
benches stopped at tt and fast. The ring therefore keeps the share of 0.6, and
the upper edge stays short of +1% until an injection that advances s0 by 70
degrees at slow is found.
