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
starts one run half a period from the other, so that one of them starts in the weak
state's basin.
