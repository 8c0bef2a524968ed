Phase margin short at the top of the ring's gain
================================================

With C2 at 6 pF and the pump current of 31 uA that the cp bench measures, the
linear loop calculation gave 54.8 degrees of phase margin at K_ring = 1 GHz/V,
under the 55 degrees that the architecture asks of the filter over the ring's
gain spread. The pole at 3.7 MHz sat too close to the 1.95 MHz crossover.

C2 is now 5.5 pF, which moves the pole to 4.0 MHz. The lpf bench at tt gives
61.6, 59.4 and 56.3 degrees at K_ring = 0.5, 0.75 and 1 GHz/V.
