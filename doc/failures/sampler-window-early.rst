Sampler output window opened during the slave's transfer
========================================================

The first stretched clock held for about 0.9 ns, because the resistor and capacitor that
end it fed an inverter with a slow input and the latch's weak pull-up. The early/late window
starts about 0.75 ns after the edge, so it opened while the slave was still transparent and
the decision still moving, and one cycle gave both an early and a late pulse. The slave then
also lost most of its state when it went to hold, because its track switch opened one gate
before its hold switch closed. The hold now ends through a three-inverter chain, the slave
clocks are a NOR and a NAND of the latch and reset signals so that the slave's two switches
overlap at both ends, and the slave returns to hold two gates before the master leaves it.
