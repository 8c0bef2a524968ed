Two unequal lock states, and the sampler's roles
================================================

The plan expected two lock states half a ring period apart, alike because s0's tail
is shared by both halves. Once the pulse steers s0's current into s0n (see the note
on steering away from both loads), the correction curve is no longer periodic in half
a cycle. The kicks bench at tt (band 7, 75 ps) gives a strong stable zero at 79.8
degrees after s0's rising crossing (beta 0.99), where s2 crosses upwards about 11 ps
after the pulse centre and s0 sits at its positive peak, and a weak one at 338.6
degrees (beta 0.66) in a shallow part of the curve, where s0 crosses instead.

No one function of the two latch signs gives the right sign in both: in the strong
state an early ring has s2 already high, in the weak state s0. The top level
therefore times s2 and takes the polarity from s0, inverted, which is right in the
strong state. In the weak state the decision then pushes the free-running frequency
away from the weak zero until the ring leaves it for the strong one. The loop bench
starts one run half a period from the other, meant to put one of them in the weak
state's basin.

At tt that did not happen (``make lock-plot``, schematic, pw code 1). The loop
bench reads the ring's phase at inj_p's rising crossing, counted from s0's last
rising crossing: the runs started at 84.6 and 296.4 degrees and both ended at
289.5 degrees, settled within about six reference cycles, as only the strong
state's beta near 1 allows. Two more runs, with preset errors of 0.04 and 0.54
ring cycles (``python -m benches.loop --corner tt --band 7 --vctl 0.6127 --shift
0.04``, 46 reference cycles), started at 1.8 degrees, near where the kicks put
the weak zero, and at 289.6 degrees; both ended at 289.5 to 289.6 degrees and
locked. At tt with pw code 1 the loop therefore holds one lock state only: a ring
started in the weak state leaves it for the strong one within the run. In ``signoff run`` at slow
the run from 0.3 ring cycles was still drifting (0.25 ring cycles over the judged
40) and the one from 0.8 locked at 272.3 degrees; at fast the loop bench ran
past its 110-minute time-out.
