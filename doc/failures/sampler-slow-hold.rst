Sampler master does not hold at the slow corner
===============================================

At the slow corner (ss, 125 C, vcc 2.375 V, vdd 1.14 V) the polarity latch changed its
decision during the hold, so that one cycle gave both an early and a late pulse. Two causes
were found, and neither is fixed in the block as it stands.

The clock latch on samp_clk does not set within the pulse: its feedback inverter also drives
the reset RC, the clock_n gate and a slave clock gate, so it rises too slowly, the latch
hangs near mid-rail for about 0.6 ns and clock_n partly returns, which lets the master track
again. Moving those loads onto the strong clock output made the latch set cleanly at slow,
but at tt the decision then depended on the previous one by about 6 ps (the coarse search,
starting late, flipped near 40 ps, and the sweep, starting early, stayed early down to
46 ps), so that change was taken back.

The hold switch, with its gate at 1.14 V, leaves the hold tail near 0.11 V, so the six-unit
mirror runs deep in triode and the hold current is far below its 230 uA at tt, while the hold
itself lasts about 0.9 ns at slow. The floating-emitter current of the input pair then moves
the master with the ring during the hold. A stronger hold (a hold switch driven above vdd,
or a hold tail that does not sit under a 1.2 V gate) and a clock latch whose feedback node
carries nothing else, with the slave opened only after the master has resolved, are the next
steps.
