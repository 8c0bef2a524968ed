Ring tails in triode under the lv switches at slow
==================================================

With the cascode bias moved from 0.66 vcc to one bias unit through a replica and an
rppd, the cascode sources rose from 0.47 to 0.73 V at slow, but the tail nodes below
the lv switches stayed at 0.30 to 0.35 V, and the pulsed units' node at 0.26 V
(``runs/v4.slow``, band 0, schematic, the design scan of one band code with the
band deck). The switches' gates sit at vdd, 1.14 V at slow, so their own drop sets
the tail node and the cascode bias cannot lift it. A DC sweep of one bias unit copy
(hv nmos 5 um by 1 um) on the bias cell's line at slow gives 58 uA at 1 V, 50 uA at
0.35 V and 47 uA at 0.30 V, so the tail units ran 15 to 20% below their line.

The fix keeps the switches and widens the units instead: the tails' units are
copies of a 20 um by 1 um unit that the V-to-I makes from its own line, so the same
current needs a quarter of the Vds. A trial with the wide units on the bias cell's
PTAT current and 368 ohm loads ran 2% faster at slow for 11% more current, because
the swing rose to 0.56 V, and the wide units are kept with the flat-swing unit line
of ``ring-fast-swing.rst``.
