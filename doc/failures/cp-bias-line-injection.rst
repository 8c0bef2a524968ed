Cascode gate charge pulled the bias lines
=========================================

A gate-switched cascode takes its on-level from a bias line and returns its gate
charge into that line on every edge. At one pulse per reference cycle the
tracking pumps put about 3 uA into cascode lines fed by 10 uA through 18 kohm,
and the acquisition pumps about 30 uA, so a run with pulses in every cycle
moved the lines by tens of millivolts and every pump current with them. A bench
of three pulses had not shown it.

The tracking pumps now take their on-levels from two followers of the bias
lines with 20 uA tails. With a pulse in every cycle the followers move by 18
and 26 mV while the bias lines stay within 1 mV. The shift is the same for the
output and dump cascodes, so it moves no charge. The acquisition pumps keep
their cascode gates on the quiet lines and steer with rail switches between
the bottom device and the cascodes, which take no charge from any bias line.
