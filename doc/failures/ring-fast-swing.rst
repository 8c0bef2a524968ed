Ring swing short at the fast corner
===================================

The band bench of the second build printed a ring swing of 0.348 V at fast against
0.422 V at tt and 0.443 V at slow, below the 0.4 V that the ring must keep at every
corner. The tails copied the bias cell's delta-Vbe unit, which is PTAT over rppd,
and the loads are rppd, so the swing follows absolute temperature: about 0.78 of tt
at -40 C and 1.33 at 125 C, where the slow corner's triode tails
(``ring-tail-switch-drop.rst``) held it down. Raising the current for the fast
corner alone would have taken the slow swing above 0.55 V, where a trial ran only
2% faster for 11% more current.

The tails now copy a unit line that adds 20 uA of the PTAT unit to about 30 uA of two
Vbe less one Vgs over an rppd. A DC run of the two halves gave 0.89, 1 and 1.15 of the
tt current at slow, tt and fast, which the load's rppd corners turn into nearly the
same swing. The band bench now prints 0.402 to 0.424 V in the bands it chooses at
slow, tt and fast (``runs/bandB.*``, schematic, 357 ohm and 32 units).
