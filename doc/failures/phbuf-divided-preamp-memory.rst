Divided pre-amplifier input remembers the injected cycle
=========================================================

The first buffer with a differential first stage ran its npn pair in the 1.2 V
domain, with collector loads to vdd. To keep the pair out of saturation its bases sat
on a compensated divider (rhigh, k = 0.72, bypassed by cap_cmim) from each follower's
emitter. With two such buffers on s0 and one on s2 in the injected ring (tt, band 11,
replayed refbuf, injected at f0, ``benches.phbuf_injected`` run by hand on a trial
netlist on top of commit 9243b9a), every buffer kept 16 edges in every reference
cycle, but ph4's rising edges left the T/8 grid of ph2 by up to 5.25 ps, while s0's own
falling crossing stayed within 0.9 ps of s2's grid. The error came on the second
edge after the pulse and decayed over about eight edges.

Cause: the divider's capacitive ratio only matches its resistive ratio for one value of
the pair's base capacitance, and the Miller part of that capacitance swings from about
14 to 36 fF through each crossing. What is left is a lead-lag with a time constant of
about 2.6 ns on each side, that is, part of the AC coupling ahead of the comparison
whose hazard the injected stage's nonzero mean shows.

Fix: the pair now sits in the vcc domain with its bases straight on the followers'
emitters and no divider, under a common-drop load, and the level shift into the
1.2 V domain is made after the comparison, on the pair's limited outputs.
