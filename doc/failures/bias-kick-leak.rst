Bias start-up device left conducting
====================================

With the kick device's source at gnd, every line carried 57.7 uA instead of 50 uA at
tt (60 uA at slow, 75 uA at fast). In operation the kick node rests at the replica's
Vbe, about 0.7 V, which is close to the hv nmos threshold, so the kick device kept
drawing a few uA from the mirror gate.

The kick device's source is now the base node of the x1 diode. Its Vgs in operation
is between -60 mV and +21 mV over the three corners (DC operating point), and the
line currents agree with the delta-Vbe over the resistor.
