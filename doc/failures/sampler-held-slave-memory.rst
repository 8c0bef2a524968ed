Sampler's timing master pulled by the held slave at fast
========================================================

Symptom
-------

The sampler bench at fast (the working tree on top of commit 823111a, schematic) read
the timing latch's turn at 76.11 ps after a late decision and 77.50 ps after an early
one, 1.40 ps of hysteresis, and 0.87 ps at tt. At fast 1.4 ps is 1.2 degrees of the
2.4 GHz ring. In the loop session at fast (loop bench, schematic, clean-clone run of
commit 7734657), TRACK, released 120 ppm below the turn, climbed for all of its 44
cycles without turning.

Trace
-----

All runs are short runs of the sampler bench's deck at fast, schematic. Each pair of
runs put the second cycle's crossing 0.5 ps (the first two cases) or 1 ps each side of the turn, after a first cycle
that read late (crossing 180 ps after samp_clk) or early (-60 ps). The place where the
timing master's differential output is zero at a given time after samp_clk was
interpolated between the two runs, and its shift between the late and the early case
was read 150 and 175 ps after samp_clk, while the master is still resolving.

.. list-table::
   :header-rows: 1

   * - Case
     - Shift at 150 ps (ps)
     - Shift at 175 ps (ps)
   * - block as it was
     - 1.17
     - 1.47
   * - self-heating off in every sampler HBT (``selft=0``)
     - 1.15
     - 1.38
   * - slave input pair's collectors moved to the slave's top node
     - 0.41
     - 0.36
   * - an npn13G2 with base and emitter joined, from each slave input to the other slave output
     - 0.41
     - 0.39
   * - a 2.1 fF cap_cmim in the same place
     - 0.32
     - 0.29

Self-heating accounts for about 0.1 ps at fast. Most of the memory is in place before
the slave opens (about 0.31 ns after samp_clk at fast). While the master resolves, the
slave holds the last decision, and its differential output moves by about 50 mV
(-340 to -288 mV between 100 and 250 ps in a run that read late), most likely because
the floating emitter of its input pair follows the rising master output and takes
collector current from one slave output. That movement reaches the master's outputs through the base-collector
capacitance of the slave's input pair (about 1.8 fF for an Nx = 1 device from its model
parameters), and its sign follows the held decision.

The transistor copies with base and emitter joined removed the memory as well, but the bench's deck then
failed to find its operating point in one tt run, so they were not kept.

Part of what is left is the bench itself. The bench sets the earlier decision by
changing the ring's frequency for the run (by the step between the two crossings), and
the master's tracking delay changes with it: two late-first runs 160 ps of step apart
moved the zero at 175 ps by 0.45 ps, and two early-first runs 120 ps apart by 0.15 ps.

Fix
---

A 2.1 fF cap_cmim from each slave input to the slave output that its input transistor
does not drive, so that each master output sees the same capacitance to both slave
outputs whatever the slave holds. The caps carry no current.

With only the caps added to the block, the sampler bench (the working tree on top of
commit 823111a, schematic, the bisection as it was) read 0.08 ps of hysteresis at fast
and 0.06 ps at tt. With the final block and bench (the same tree, schematic) it reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Turn after late (ps)
     - Turn after early (ps)
     - Hysteresis (ps)
     - Bracket (ps)
   * - tt
     - 98.953
     - 99.252
     - 0.299
     - 0.138
   * - slow
     - 137.401
     - 137.584
     - 0.183
     - 0.135
   * - fast
     - 75.543
     - 75.871
     - 0.329
     - 0.129

What is left is about the size of the bench's frequency error above together with
self-heating, and it was not split further.

The bisection
-------------

With the memory gone, the search after an early decision starts its bisection on the
turn itself, and its first run, whose ring runs at another frequency, landed 0.4 ps
from where it was asked. The bisection moved its bracket to the asked place, not the
measured one, so the bracket read 0.63 ps at fast against 0.25 ps before. Near the
turn the tested crossing also landed about 0.17 ps later than asked in every run at
tt, because the lead is learnt from both cycles of a run and the crossing next to
samp_clk's edge sits later than the one far from it. The bracket now moves to the
measured place whenever that lies inside it, a step asks for the middle less the
smaller of the last two misses when they agree in sign, and each search takes one
step more (11 after a late decision, 6 after an early one).
