Single-ended readout of the pre-amplifier skews the duty cycle
===============================================================

With the npn pair in the vcc domain and only its cp output AC-coupled into a
self-biased inverter, the buffer bench (``benches.phbuf``, ring_2g4, tt, trial netlist
on top of commit 9243b9a) gave a duty cycle of 55 to 57%, and the slow corner lost the
output altogether. The differential cp - cn crossed 29.5 ps after the input in both
directions, but cp alone was 10 to 26 ps later on one edge than on the other.

Cause: the pair's emitter node follows the higher base, so it dips by half the swing
at every crossing, and its capacitance then takes current from both loads at once. That
common step, about 0.09 V of a 0.38 V swing, sits on every edge of each single output,
and a threshold at the mean of one output reads it as signal.

Fix: both outputs are coupled into their own self-biased inverter, and a pair of
inverters with a weak cross-coupled load combines them, so that the edge follows
cp - cn. A capacitor on the common-drop node keeps the step out of the drop resistor.
