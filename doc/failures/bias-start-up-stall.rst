Bias start-up stalled below 1 uA
================================

The first start-up circuit was a source follower from vcc into the cascode node of
the delta-Vbe core, gated by the kick node. At tt the follower's source sat at 1.4 V,
and with the hv nmos body effect it passed only about 0.3 uA, which the replica
already read as a running core. The core then had to pull the mirror gate down from
vcc with about 2 uA, and the lines came up 300 ns after en. Moving the kick device to
the mirror gate with its source still on the cascode node gave the same stall.

The kick device now drains the mirror gate into the base node of the x1 diode, whose
Vbe leaves it little body effect, with a 3 to 7 uA pull-up on the kick node and a
double replica of the unit stack. The lines settle 140 ns after en at tt.
