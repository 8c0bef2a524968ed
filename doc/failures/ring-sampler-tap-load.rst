Sampler taps loaded the ring more than their copies
===================================================

The loop's transistor run slipped from its first pulse, at about -44 degrees a pulse
where the kicks scan gave -1. A free-running run of the whole top (injection and
tracking off, tt, band 4, vctl 0.6 V, schematic) ran at 2.3980 GHz against
2.4165 GHz for the loop's tuning deck at the same band and vctl, 0.77% slower. That
offset is 44 degrees a reference cycle at N = 16, so the transistor run sat beyond
the lower edge of its locking range.

The tuning, kicks and band decks loaded the ring with bare followers on one 50 uA
bias unit, and the ring's own dummy taps were the same. The real sampler's followers
drive the master latch's input pair, and at one unit they slew on the ring's edges,
so the ring sees much of that load. Swapping the bare taps of the tuning deck for the
real blocks (tt, band 4) gave 2.4009 GHz with the sampler and 2.4134 GHz with the
dividers, which together account for the top's frequency.

The sampler's and dividers' followers now run on two units, and the ring's dummy taps
and the benches' stand-ins are the ring's own `ring_tap`: two units with a cap_cmim
on each emitter for the load behind the follower (3.3 um a side for a sampler input,
2.1 um for a divider input). The sides were fitted on the tuning deck at tt, band 4,
against the real sampler and dividers. With them, the whole top runs free at
2.4012 GHz and the tuning deck at 2.4023 GHz (-0.045%), and the top's three stage
delays are 52.03, 52.12 and 52.03 ps. The top draws 35.7 mW with injection and
tracking off, about 2 mW more than before.
