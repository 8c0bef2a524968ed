Sampler's turn depends on its earlier decisions
===============================================

Symptom
-------

With the dly trim at code 63, the loop bench's rest search at tt (settling deck,
schematic, behavioural ring, tracking pump off, free-running offset ramped from
-800 to +800 ppm in 16 reference cycles; clean-clone run of commit 5fb64bc) found the
timing latch turning from late to early at -82.7 ppm. The three settling runs then
started 120 ppm each side of that rest point with the pump on, and all three read 31
early decisions and 0 late: the run started below the rest point went on to 405 ppm
below it.

Runs that found the cause
-------------------------

All by hand at tt, schematic.

- The rest search's deck, copied with its ramp reversed (+800 to -800 ppm), pump off:
  the latch read early down to s2's rising crossing 56.47 ps after samp_clk's
  mid-swing and turned late at 56.89 ps, where the upward ramp had turned early
  between 54.55 and 54.06 ps. With the pump on (tracking input connected, vctl still
  forced) both directions turned at the same crossings as with it off. The latch
  therefore has about 2.4 ps of hysteresis, and the pump plays no part in it.
- The sampler bench's deck (benches/sampler.sp: ring stand-ins driven by ideal
  sources, samp_clk from an ideal pulse), the ring's crossing stepped 0.6 ps a
  reference cycle in each direction: turns at 49.9 ps going earlier and 52.5 ps going
  later, 2.6 ps apart.
- The master's differential output in that deck is still -141 mV at samp_clk's
  mid-swing, crosses zero about 150 ps later and reaches full swing about 300 ps
  after samp_clk: the master goes on settling well into its hold. The slave began to
  track one gate after samp_clk, so its input pair, whose collectors still held the
  previous decision, kicked the master's outputs through its base-collector
  capacitance while the master was resolving, towards the previous decision.
- Two more inverters before the slave's clock gates cut the hysteresis to 0.2 to
  1.4 ps (0.6 ps steps); six, which put the slave's start on the master's own
  resolution, moved the turn out of the swept 17 ps window altogether.

Fix
---

The slave tracks only once the master has resolved: an RC of 1 kohm and 50 fF from
the latch node delays its clocks to about 0.45 ns after samp_clk at tt (0.35 ns at
fast, 0.7 ns at slow), its track switch turns on one gate before its hold switch turns
off, the master's hold lasts about 1.1 ns (11.4 kohm with 50 fF), and the early/late
window opens about 1.2 ns after samp_clk (0.95 ns at fast, 1.5 ns at slow), after the
slave's decision has reached the decision gates. A first version drove the hold
switch off before the track switch came on; the slave's differential then collapsed
at the hand-over, and at slow its output had not recovered when the window opened.

With the fix, the sampler bench's deck at tt with the crossing stepped 0.1 ps a
reference cycle turns at 47.37 ps going earlier and 48.03 ps going later: 0.66 ps of
hysteresis is left. A diagnostic copy with self-heating off in the sampler's HBTs
(`selft=0`, the slave delay of the first RC version) gave 0.46 ps against 0.66 ps with
it on, so about 0.2 ps of what is left is thermal (VBIC self-heating, a time constant
of about 5 ns for an Nx = 1 device); the source of the rest is not found.

In the loop bench by hand at tt with a first version of the fix (the slave's RC at
1.5 kohm, the hold at 8.4 kohm, the window's at 5.5 kohm, the hold switch turned off
before the track switch came on), both settling runs locked: from above the rest
point 19 early and 12 late decisions, +120 to -21 ppm; from below 5 and 26, -120 to
+118 ppm, the turn coming in the 28th cycle. With the fix as it stands, the
clean-clone run of commit 78db993 locked the run from above (17 and 14, +120 to
+20.7 ppm), while the run from below read late for 29 cycles, to +120 ppm, without
reaching the turn; by hand, the same deck run for 40 cycles turned early in its 33rd
cycle at 84.08 degrees, where the rest search's ramp had turned (84.05). The rest
point that the ramp's turn gives through the kicks' correction curve lies below the
settling deck's own turn, so the run from below has further to go than 120 ppm.

The timing latch's turn now sits at very different crossings at the corners (sampler
bench's deck, 5 ps steps: about 20 ps after samp_clk at fast, 47 ps at tt, and beyond
95 ps at slow, where only the falling crossing's turn fell in the swept window), which
the dly trim has to absorb; only tt has a loop run.

The transistor run
------------------

The transistor run after the failed settling runs (every block as transistors, ten
reference cycles, the ring 190 ppm below the rest point) read 9 late decisions and 1
early, the right sign for its slow ring: its decisions were late from its start, and
the ring stayed below the turn in both directions.

Later
-----

The slow-corner hold fix (see the note on the sampler master at the slow corner) changed
the master's tails and clocks. The sampler bench now measures the memory directly: the
turn is bisected in runs whose first cycle reads late, and again in runs whose first cycle
reads early. At tt it reads 0.62 ps of hysteresis with the fix and 1.10 ps for the circuit
before it, in the same search.
