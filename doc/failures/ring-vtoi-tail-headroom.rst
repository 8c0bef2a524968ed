Ring current falls at the top of vctl at slow
=============================================

On the band deck at slow (band 0 and band 13, schematic) the ring's supply power
falls from 14.81 to 14.22 mW as vctl goes from 0.3 to 0.9 V, 4% of the stage current,
and the swing falls with it to 0.402 V in band 13 (``runs/v10.slow13``, 357 ohm and 32
units). The V-to-I's pmos pair has its gates at vctl and at vdd / 2, so at vctl 0.9 V
the conducting side's gate is the higher one, and its source, the pair's tail, rises
by the 0.32 V across its degeneration. The tail current source then has too little
Vds at vcc 2.375 V, and the tune units of every stage copy the lower current.

A fix was tried: the pair on 50 uA with 6.3 kohm of degeneration and one-unit diodes
(the stage's tune currents unchanged, the pair's Vsg lower), the cascode replica on
25 uA, and the latch tail's keep switch widened from 3 to 6 um. On the band deck the
stage current then varied by 2.5% over vctl at slow, the swing in band 13 at vctl
0.9 V rose to 0.417 V, and the latch tail's node rose from 0.24 to 0.36 V
(``runs/v11.slow13``). The band bench passed at tt with it (``runs/bandC.tt``: swing
0.420 and 0.422 V, ring 16.49 mW), but at slow the operating point of band 4 at vctl
0.9 V failed: dynamic and true gmin stepping, source stepping and the transient op
all failed, with singular-matrix warnings at the dump cascode, the Vbe stack's lower
transistor and s0's emitter node (``runs/bandC.slow``). The same band and vctl
converged on the band deck with the refbuf as transistors instead of replayed, both
with the V-to-I half of the change alone (swing 0.427 V at vctl 0.9 V against 0.415 V)
and with the wider keep switch alone (``runs/V.slow4``, ``runs/K.slow4``), so the
failure is not tied to one of the two. A second band bench with the V-to-I half
alone passed at tt (``runs/bandD.tt``: ring 16.44 mW) and failed at slow in the same
way on band 16 at vctl 0.57 V, the search's first code (``runs/bandD.slow``), again
with the Vbe stack's nodes among the singular ones. There was no time to find the
cause, so the ring keeps its earlier V-to-I, and the fix waits for it.
