CAL's code in the settling deck: two errors that nearly cancel
===============================================================

``make cal-check`` at tt (commit 20a704a, schematic) put CAL's search in the loop
bench's settling deck on code 62 and the same search in the whole transistor deck on
code 64. Under the trapezoidal rule (commit 8c8906c) the two had been 63 and 64.

What was run to trace the gap: by hand at tt, schematic, on the tree of commit
d505190, with decks edited from the ones that ``make cal-check`` wrote into
``runs/cal-check``. These scratch runs are not a make target of the project.

1. The whole deck as ``make cal-check`` runs its search (vctl held at 0.56671 V, the
   value for which its free run read N f_ref; buffers and tracking off; injection on),
   with dly fixed at 62, 14 reference cycles (834 s of CPU). From cycle 6 on the ring's
   phase at the pulse sits at 29.7 to 29.8 degrees, where the settling deck's CAL run
   holds 23.2 to 23.3 degrees and the kicks put their zero at 22.9 degrees; s3's
   falling crossing lies 83.5 ps ahead of the pulse centre, against 77.7 ps in the
   settling deck and 78.8 ps in the kicks. Between pulses (1 to 6.2 ns after each
   pulse centre) the ring runs 1064 to 1103 ppm fast of N f_ref. At code 62 it reads
   late, as the whole deck's own search did.
2. The same deck for 10 cycles in six states at the same vctl, the ring's frequency
   between pulses (or free) averaged over cycles 6 to 9:

   =================================================================  =====
   state                                                              ppm
   =================================================================  =====
   injection on, buffers off (CAL)                                    +1070
   injection on, buffers on (TRACK)                                   +320
   injection off, buffers off (ACQ)                                   +93
   injection off, buffers on                                          -740
   injection on, the sampler's clock input grounded                   +955
   refbuf and sampler clocked, the ring's injection inputs held idle  +224
   =================================================================  =====

   So the pulses themselves leave the ring about 850 ppm fast between pulses, the
   sampler's clock adds about 120 ppm, and enabling the buffers slows the ring by
   about 800 ppm. The bias lines (casc, sw_bias, cc_bias, unit), the dump and balance
   nodes and the tail nodes of s0 and s1 differ between the states by under 1 mV, so
   none of them carries the pulses' after-effect; its node was not found.
3. The sampler alone, driven by the s1 and s3 waveforms and samp_clk recorded in run 1
   and in the settling deck's CAL run, with its inputs shifted in time: its decision
   turns where each deck put it, with samp_clk's edge 99.0 to 100.0 ps ahead of s3's
   crossing on the transistor ring's waveform and 106.8 to 108.3 ps ahead on the
   behavioural ring's, about 8 ps apart. With the transistor waveform's common mode
   held flat the turn moved by less than 4 ps; the rest comes from the differential
   waveform's shape (flat top and steeper fall, where the behavioural ring gives a
   sine of the same slope at the crossing).
4. The settling deck's CAL search with its behavioural ring changed: the ring 1080
   ppm fast between pulses (the whole deck's CAL state against the vctl of its own
   free-running N f_ref) gave code 57; each stage's waveform from run 1 (seven
   harmonics, within 3.3 mV) gave 68; both together gave 63, within a code of the
   whole deck's 64.

Cause: the settling deck lands near the whole deck's code only because two errors of
about 5 and 6 codes cancel. In CAL the behavioural ring runs at N f_ref between pulses,
while the transistor ring, held at the vctl where it free-runs at N f_ref, runs about
1000 ppm fast once the pulses and the sampler's clock start, which moves its lock 6.5
degrees and s3's crossing 5.8 ps; and the behavioural ring's sine puts the sampler's
turn about 8 ps from where the transistor waveform puts it. Run 2 also shows that the
whole deck with the buffers on and no injection runs about 1250 ppm below the tuning
deck's curve at the same vctl, so the behavioural ring, fitted to that curve, is not
the whole deck's ring in any state.

At slow and fast the same split, made on the loop bench's transistor decks (hand runs
on commit b910eac, schematic) with tracking off, vctl held at the settling run's end and 10
cycles in each state, gave, over cycles 6 to 9: at slow -960 ppm (ACQ, still drifting
by about 40 ppm a cycle), -216 ppm (CAL) and -899 ppm (TRACK); at fast -410, -215 and
-805 ppm. So the pulses and the sampler's clock move the ring by about +740 ppm at slow
and +200 ppm at fast, and the buffers' enable by about -680 and -590 ppm.

At slow ``make cal-check``'s module, run by hand with ``--corner slow`` (tree of commit
d505190, schematic, 3041 s of CPU), put the settling deck on code 61 and the whole deck on code
65, with the whole deck's free run 903.4 ppm below the tuning deck's curve.

The same cause in the transistor runs: from the settling run's vctl, the loop bench's
transistor ring (by hand on commit b910eac, schematic, the same figures as the clean-clone run of
commit bd0c5de) runs between pulses -240 to -360 ppm off N f_ref at tt, -710 to -850
ppm at slow and -800 to -860 ppm at fast, which at the kicks' slopes puts its lock
about 5 degrees below the settling deck's at slow and fast (5.5 and 5.4 degrees read)
(``doc/failures/loop-transistor-turn-slow.rst``).

Not fixed. The fix is to fit the behavioural ring to the whole deck rather than to the
tuning deck: one whole-deck run a corner in four states (ACQ; CAL; TRACK; TRACK without
injection) gives each state's frequency at a held vctl and every stage's waveform; the
settling deck's CAL and rest search then run with the CAL state's shift, the settling
run with the TRACK state's, and the free-running error is read on the whole deck's
curve without injection. That run costs about 1000 s of CPU a corner, on top of a loop
bench already over its budget (``ci_time``).

The pulses' after-effect also bears on the spur: at the tracking loop's rest the ring
keeps its CAL state's lock phase, so between pulses it runs about 1070 ppm fast at tt
and each pulse takes back about 6 degrees (16 ring cycles). The fundamental of such a
sawtooth alone would sit near -35 dBc, the binding limit; the spur bench is not built.
