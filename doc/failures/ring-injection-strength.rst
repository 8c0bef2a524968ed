Injection share and pulse width of s0
=====================================

The pulse steers a share of s0's tail into s0n, so it can only push s0 positive.
The first build steered the whole tail and made c(phi) a sawtooth with runts on
s0. The second build steered 0.6 of it for 83 to 86 ps and left two stable zeros
at tt (band 4, vctl 0.582 V): the timed one at 81 degrees held only +9 to -114
degrees of correction, and a weak one at 332 degrees held +41 to -19 degrees. The
goal is one stable zero and one monotonic branch through it, from at most -70 to
at least +70 degrees at slow on the schematic, with beta between 0.3 and 1.5 and
no runt on s0 anywhere on it.

How the scans are read
----------------------

Each scan is ``kicks.scan`` at 36 phases on three workers, read by the kicks
bench's own figures. The model now folds every shift into one cycle, so a retard
of 238 degrees counts as an advance of 122 degrees, which is what the map sees.
The branch is the monotonic falling stretch of the folded curve through the timed
zero, ended where c turns, where beta reaches 2 or where the folded curve wraps.
When it runs the whole cycle its extremes are +180 and -180 degrees and the map's
edges are +3.23% and -3.03%. Beta and runts are given for the whole branch and,
in brackets, for its inner part, where c lies within 70 degrees either way. Raw
extremes are the largest and smallest measured kicks, before folding.

Attempts at tt on the second build's ring
-----------------------------------------

Band 4, vctl 0.582 V, schematic, 25 bias units a stage. The width was set by the
refbuf's fixed pw load (``base``) at pw code 0, and the share is ``pulsed`` of 25.
Runs ``runs/s*w*`` of the design scans, made with commit 064fadb.

.. list-table::
   :header-rows: 1

   * - pulsed (share), width
     - phases
     - raw extremes (degrees)
     - stable zeros (beta)
     - branch phases, c_max to c_min (degrees)
     - beta on the branch (inner)
     - runts on the branch (inner)
     - map's edges
     - CPU s
   * - 10 (0.40), 207 ps
     - 39
     - +37, -194
     - 28.0 (0.79)
     - 281 to 222, +37 to -180
     - 0.01 to 1.00 (0.01 to 0.96)
     - 1 (1)
     - +0.64%, -3.03%
     - 566
   * - 12 (0.48), 207 ps
     - 40
     - +80, -220
     - 28.6 (0.85)
     - 274 to 212, +80 to -180
     - 0.35 to 1.49 (0.35 to 1.49)
     - 2 (1)
     - +1.40%, -3.03%
     - 541
   * - 15 (0.60), 207 ps
     - 38
     - +110, -238
     - 28.2 (0.95)
     - 204 to 204, +180 to -180
     - 0.57 to 1.40 (0.80 to 1.37)
     - 3 (0)
     - +3.23%, -3.03%
     - 467
   * - 12 (0.48), 242 ps
     - 40
     - +99, -254
     - 16.1 (0.94)
     - 291 to 196, +78 to -180
     - 0.77 to 1.21 (0.77 to 1.21)
     - 1 (1)
     - +1.37%, -3.03%
     - 498
   * - 15 (0.60), 242 ps
     - 40
     - +68, -273
     - 13.4 (1.01)
     - 188 to 188, +180 to -180
     - 0.74 to 1.10 (0.96 to 1.10)
     - 1 (0)
     - +3.23%, -3.03%
     - 443
   * - 15 (0.60), 269 ps
     - 40
     - +54, -299
     - 1.1 (1.01)
     - 175 to 175, +180 to -180
     - 0.54 to 1.09 (0.99 to 1.09)
     - 3 (0)
     - +3.23%, -3.03%
     - 509

Every width near T/2 gives one stable zero. A share of 0.4 reaches only +37
degrees of advance and 0.48 about +80, so a share near 0.6 is needed for the
advance at slow. At 0.6 the curve resets the phase: the branch runs the whole
cycle, with beta near 1 inside 70 degrees either way.

Attempts at tt on the faster ring
---------------------------------

The ring then took 31 bias units a stage, 350 ohm loads and new dummy taps, and
the injection deck took the sampler's inputs on s1 and s3. Band 11, vctl 0.5573 V
(the band search's preset at tt), schematic, ``pulsed`` of 31. Runs ``runs/n*w*``,
commit 82c6ad8 with the fixed pw load set by the scan, except the last two, which
ran at pw code 1 of the re-centred codes (commit 6b388b5).

.. list-table::
   :header-rows: 1

   * - pulsed (share), width
     - phases
     - raw extremes (degrees)
     - stable zeros (beta)
     - branch phases, c_max to c_min (degrees)
     - beta on the branch (inner)
     - runts on the branch (inner)
     - map's edges
     - CPU s
   * - 16 (0.52), 242 ps
     - 40
     - +99, -261
     - 15.0 (1.04)
     - 191 to 191, +180 to -180
     - 0.01 to 1.60 (0.97 to 1.29)
     - 6 (0)
     - +3.23%, -3.03%
     - 464
   * - 19 (0.61), 207 ps
     - 40
     - +116, -243
     - 29.5 (0.95)
     - 201 to 201, +180 to -180
     - 0.07 to 1.44 (0.93 to 1.44)
     - 4 (0)
     - +3.23%, -3.03%
     - 552
   * - 19 (0.61), 242 ps
     - 40
     - +81, -277
     - 13.6 (1.03)
     - 184 to 184, +180 to -180
     - 0.20 to 1.26 (1.02 to 1.12)
     - 4 (0)
     - +3.23%, -3.03%
     - 613
   * - 19 (0.61), 269 ps
     - 40
     - +53, -299
     - 359.8 (1.05)
     - 171 to 171, +180 to -180
     - 0.61 to 1.17 (0.61 to 1.06)
     - 4 (4)
     - +3.23%, -3.03%
     - 445
   * - 17 (0.55), 218 ps
     - 40
     - +119, -243
     - 25.7 (0.97)
     - 281 to 200, +119 to -180
     - 0.88 to 1.69 (0.88 to 1.09)
     - 2 (0)
     - +2.12%, -3.03%
     - 473
   * - 20 (0.65), 218 ps
     - 40
     - +100, -259
     - 25.4 (1.02)
     - 193 to 193, +180 to -180
     - 0.06 to 1.19 (1.02 to 1.19)
     - 4 (0)
     - +3.23%, -3.03%
     - 438

Cause of the runts
------------------

The runts lie where the raw curve jumps from its deepest retard to its largest
advance, near 260 to 300 degrees. There the pulse starts within about 15 degrees
of s0's falling crossing. If it starts just before, s0 dips below zero for 10 to
70 ps and is pushed back up (a half-cycle of 12 to 67 ps, peak 4 to 81 mV in the
runs read). If it starts just after, s0 is pulled up before it reaches its low
peak (118 ps, 0.196 V at 207 ps and a share of 0.6). Between holding s0 high and
pulling it up again there is always a phase at which s0 only just crosses, so
this injection leaves a runt somewhere on any curve that resets the phase. A
wider pulse moves that stretch towards the zero: at 269 ps it lies inside 70
degrees of correction. A narrower one raises beta near the zero (1.44 at 207 ps,
and above 2 on the advance side at 170 ps in the review's trial).

Choice
------

We keep 19 of 31 units (0.61) and centre the pulse on 0.53 of the ring period,
about 221 ps at 2.4 GHz and 294 ps at 1.8 GHz. The refbuf's pw codes were sized by
probe runs at the band presets (``runs/cal.*``): at tt codes 0 to 3 give 144, 222,
332 and 401 ps, at slow 216, 339, 511 and 620 ps and at fast 97, 145, 212 and
254 ps. The width moves by about 1.5 times at slow and 0.64 at fast, so the logic
must take the code from its speed reading:

.. list-table::
   :header-rows: 1

   * - mode
     - slow reading
     - typical reading
     - fast reading
   * - 2.4 GHz
     - 0 (216 ps, 0.52 T)
     - 1 (222 ps, 0.53 T)
     - 2 (212 ps, 0.51 T)
   * - 1.8 GHz
     - 1 (339 ps, 0.61 T)
     - 2 (332 ps, 0.60 T)
     - 3 (254 ps, 0.46 T)

The four codes cannot hold 1.8 GHz as well as 2.4 GHz: its fast corner gets 0.46 T
and its slow and typical corners 0.6 T, where 269 ps at 2.4 GHz (0.65 T) already
put runts inside 70 degrees.

Confirming runs on the 31-unit ring
-----------------------------------

``python -m benches.kicks --corner C --band B --vctl V --phases 36 --workers 3``
(``--mode 1g8`` for 1.8 GHz), schematic, 19 pulsed units, the pw code chosen by the
bench as the one nearest 0.53 T, band and vctl from the band search's preset at
each corner. Runs ``runs/c_tt``, ``runs/c_slow``, ``runs/c_fast`` and
``runs/c_1g8``, commits 74391ea (tt) and 6b388b5 (the others), which differ in no
circuit and no figure. CPU includes the pw probe.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
     - 1.8 GHz, tt
   * - band, vctl, pw code, width
     - 4, 0.532 V, 0, 208 ps (0.50 T)
     - 11, 0.557 V, 1, 218 ps (0.52 T)
     - 20, 0.655 V, 2, 212 ps (0.51 T)
     - 21, 0.618 V, 2, 332 ps (0.60 T)
   * - phases, largest gap (degrees)
     - 39, 26.4
     - 40, 12.9
     - 40, 12.9
     - 40, 12.9
   * - raw extremes (degrees)
     - +119, -243
     - +107, -254
     - +119, -238
     - +72, -282
   * - stable zeros (beta)
     - 18.5 (0.92)
     - 25.7 (1.03)
     - 31.3 (0.94)
     - 17.3 (1.02)
   * - branch phases (degrees)
     - 275 to 196
     - 286 to 195
     - 309 to 204
     - 190, the whole cycle
   * - branch c_max, c_min (degrees)
     - +119.4, -180
     - +106.7, -180
     - +75.7, -180
     - +180, -180
   * - beta on the branch (inner)
     - 0.90 to 1.61 (0.90 to 1.47)
     - 1.00 to 1.19 (1.00 to 1.19)
     - 0.75 to 1.40 (0.75 to 1.40)
     - 0.55 to 1.10 (1.02 to 1.07)
   * - runts on the branch (inner), in the scan
     - 2 (0), 4
     - 2 (0), 4
     - 0 (0), 6
     - 3 (0), 3
   * - map's edges
     - +2.12%, -3.03%
     - +1.89%, -3.03%
     - +1.33%, -3.03%
     - +4.35%, -4.00%
   * - tap gains s0, s1, s2, s3
     - 0.37, 0.33, 0.27, 0.96
     - 0.38, 0.32, 0.25, 0.94
     - 0.60, 0.57, 0.54, 1.03
     - 0.38, 0.32, 0.24, 1.00
   * - CPU s
     - 503
     - 634
     - 776
     - 567

The slow scan's widest gap, 26 degrees, lay on the branch's advance side, so we ran
slow again at 72 phases (``runs/c_slow72``, ``--pw 0 --phases 72``, commit d0e0124,
854 s of CPU). It gave 76 phases with no gap over 6.9 degrees, the zero at 18.5
degrees (beta 0.94), the branch from 271 to 196 degrees with c from +117.2 to -180
degrees, beta 0.31 to 1.76 on it and 0.90 to 1.32 inside 70 degrees, and the map's
edges at +2.08% and -3.03%. Its six runts lie from 257 to 285 degrees, three of them
on the branch at +103 to +117 degrees, none inside 70 degrees.

The tap gains are read from the kicks on either side of the timed zero. The
crossing of each stage nearest the pulse centre is s0's, s1's and s2's rising one
(from 21 to 57 ps before the centre for s0, 10 to 32 ps and 69 to 85 ps after it
for s1 and s2) and s3's falling one, 74 to 95 ps before the centre. s3's falls
before the pulse can reach s3 and moves with the phase error at a gain of 0.94 to
1.03, so the timing latch stays on s3 and the polarity latch on s1. The other three
carry part of the correction already, with gains of 0.24 to 0.60 rather than the
1 - beta of the settled ring.

Confirming runs on the 32-unit ring
-----------------------------------

The ring then moved to 357 ohm loads and 32 units a stage, so that 19 pulsed units
are 0.59 of the stage current, and we ran the four confirming scans again the same
way, with band presets from the band search on that ring. Runs ``runs/c3_tt``,
``runs/c3_slow``, ``runs/c3_fast`` and ``runs/c3_1g8``, commit 9204e9a.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
     - 1.8 GHz, tt
   * - band, vctl, pw code, width
     - 4, 0.536 V, 0, 208 ps (0.50 T)
     - 11, 0.566 V, 1, 218 ps (0.52 T)
     - 19, 0.595 V, 2, 212 ps (0.51 T)
     - 21, 0.630 V, 2, 332 ps (0.60 T)
   * - phases, largest gap (degrees)
     - 39, 15.2
     - 40, 12.9
     - 40, 13.0
     - 40, 12.9
   * - raw extremes (degrees)
     - +125, -236
     - +112, -251
     - +134, -235
     - +73, -279
   * - stable zeros (beta)
     - 18.6 (0.92)
     - 25.9 (1.05)
     - 29.8 (0.78)
     - 17.7 (1.02)
   * - branch phases (degrees)
     - 278 to 198
     - 279 to 196
     - 298 to 205
     - 191, the whole cycle
   * - branch c_max, c_min (degrees)
     - +114.6, -180
     - +111.7, -180
     - +88.9, -180
     - +180, -180
   * - beta on the branch (inner)
     - 0.87 to 1.82 (0.87 to 1.30)
     - 0.68 to 1.31 (0.96 to 1.22)
     - 0.72 to 1.86 (0.72 to 1.86)
     - 0.62 to 1.08 (1.02 to 1.08)
   * - runts on the branch (inner), in the scan
     - 1 (0), 5
     - 3 (0), 4
     - 0 (0), 5
     - 3 (0), 3
   * - map's edges
     - +2.03%, -3.03%
     - +1.98%, -3.03%
     - +1.57%, -3.03%
     - +4.35%, -4.00%
   * - tap gains s0, s1, s2, s3
     - 0.39, 0.34, 0.29, 0.96
     - 0.39, 0.33, 0.27, 0.94
     - 0.65, 0.60, 0.57, 1.03
     - 0.41, 0.35, 0.27, 1.01
   * - CPU s
     - 535
     - 635
     - 753
     - 568

The tap crossings lie where they did on the 31-unit ring. At fast the advance side
steepens: beta is 2.48 from +117 to +89 degrees, which ends the branch, and 1.87
from +89 to +66 degrees, inside 70 degrees. The pulse there is 0.51 T, and the
31-unit ring had 2.02 one interval further out.

Status
------

On the 32-unit ring every corner and both modes give one stable zero, the timing
tap s3 has a gain of 0.94 to 1.03, and the branch holds +89 to +180 degrees of
advance and 180 degrees of retard, so the map's edges are +1.57% or more and
-3.03% at 2.4 GHz. No runt lies within 70 degrees either way. Three rules of the
goal are not met. The runts next to the curve's jump lie on the branch at slow, tt
and 1.8 GHz, at +73 to +115 degrees of correction. At fast beta reaches 1.86 inside
70 degrees, where the pulse is 0.51 T. Outside 70 degrees beta reaches 1.82 at slow
and 1.86 at fast. At 1.8 GHz the pulse is 0.60 T and a runt lies at +73.5 degrees,
just outside the inner part (+71.8 degrees on the 31-unit ring). Left to do: an injection whose change from
holding s0 to pulling it up makes no runt, or a branch that ends before it; pw
codes that put slow and fast nearer 0.55 T at 2.4 GHz; and codes that hold 1.8 GHz
near 0.53 T at every speed reading, which four codes shared with 2.4 GHz cannot.
