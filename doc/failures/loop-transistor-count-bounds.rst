Transistor run read a reference step as a lost cycle
====================================================

Symptom
-------

Once the sampler's slave followed the master only after it had resolved, the loop
bench's transistor run at tt (schematic, every block as transistors, ten reference cycles, a
10 degree reference step after the third; run by hand with the settling runs of the
same bench) counted 16, 16, 16, 17, 15, 16, ... rising crossings of s2 between
pulses, and its correction sign read wrong in one cycle, so the run was judged
unlocked. All eight phases kept 16 edges in every reference cycle.

Cause
-----

- The count bounds were the pulse centres. In this lock state s2's rising crossing
  falls about 10 ps after the pulse centre, and the step moves the pulse 11.6 ps
  later: the crossing just before the stepped pulse fell into the cycle before it
  (17), and once the ring had taken most of the step the next cycle's first crossing
  fell after its bound (15). The ring had neither gained nor lost a cycle.
- The sign check took every cycle after the step whose phase had moved by 1 degree
  or more as one that must read early. That holds only for a ring that sat on the
  sampler's turn before the step. The transistor ring sat about 2.4 degrees below
  the turn that the behavioural ring showed (late decisions before the step), so
  its decision 1.2 degrees after the step was rightly late.

Fix
---

- Ring cycles and every phase's edges are counted in reference cycles whose bounds
  are the pulses moved by one offset, half an edge spacing from where the edges fall
  (``judge.cycle_counts``); a ring that gains or loses a cycle still shows it in one
  reference cycle, and tests hold both cases and a locked ring whose edge sits at the
  pulse.
- The sign is judged in the cycles before the step by the free-running error (as
  before), in the step's own cycle by the step, and in every judged cycle by one
  turn: every early decision at a phase above every late one, with both present.
  A sampler that reads early below a late decision, or only one way, fails.

The same run, analysed again, read 16 ring cycles and 16 edges on every phase in
every reference cycle, 2 early and 8 late decisions that fit one turn between 1.2
and 10.7 degrees above the phase before the step, and 56.6 ppm. In the clean-clone
run of commit 78db993 the tt transistor run again kept 16 cycles and edges and one
turn, but its three decisions before the step read late while its ring ran 60 ppm
above the rest point, so its sign is judged wrong there (the rest point's bias, in
the failure note on the sampler's decision memory).
