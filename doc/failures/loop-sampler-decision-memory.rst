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
