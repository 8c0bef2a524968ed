Sampler master could not hold against its own input
===================================================

With the track switch open, the emitter node of the master's input pair floats and is
pulled up by whichever base is higher. Its capacitance (eight npn13G2 emitters and the
switch drain, about 25 fF) times the input slew (about 3.4 mV/ps on each side) is a current
of about 85 uA, injected into the outputs in the direction of the input. Against the
110 uA latch current this kept the master following the ring during the hold, so the
decision moved to the end of the hold, both early and late fired in one cycle, and the
measured sampling instant was 70 ps after the samp_clk edge. The master now has a second
pair with swapped collectors on a floating emitter node of matched capacitance, which
injects the opposite current, and a separate hold tail of six units that draws current only
during the short hold. The common load resistor became an npn13G2 diode, so that the larger
hold current does not pull the outputs down, and the hold switch is now driven from the
first gate of the clock latch, so that the hold starts as the tracking stops.
