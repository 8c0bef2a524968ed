refbuf: pulse width followed the CMOS corner
============================================

The pulse's trailing edge came from four inverters whose first stage carried the pw
capacitors, so the width was a loaded gate delay. ``python -m benches.refbuf`` at
commit 9243b9a (schematic) gave the four codes these widths on inj_p:

.. list-table::
   :header-rows: 1

   * - corner
     - code 0
     - code 1
     - code 2
     - code 3
   * - tt
     - 137 ps
     - 216 ps
     - 331 ps
     - 400 ps
   * - slow
     - 206 ps
     - 329 ps
     - 509 ps
     - 618 ps
   * - fast
     - 93 ps
     - 141 ps
     - 211 ps
     - 253 ps

The width grew 1.52 times at slow and shrank to 0.65 at fast. The code nearest 0.53 T
at 2.4 GHz was 1 at tt, 0 at slow and 2 at fast, and no code stayed within 0.43 to
0.63 T at all three corners in either mode, so the logic could hold one code a mode
only with a speed reading behind it.

Spread of an R C in this kit
----------------------------

The pulse now ends where an RC ramp crosses a CMOS threshold, and the first question
was whether an R C alone can hold the window. The kit's corner libraries and model
cards give these spreads, the resistances computed from the cards:

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - slow (wcs, 125 C)
     - fast (bcs, -40 C)
   * - rppd sheet resistance
     - 260 ohm
     - 286 ohm
     - 234 ohm
   * - one rppd of 0.5 by 20 um
     - 10.3 kohm
     - +12%
     - -11%
   * - one rppd of 0.5 by 0.5 um
     - 394 ohm
     - +4.7%
     - -4.9%
   * - cap_cmim area capacitance
     - 1.5 fF/um2
     - +10%
     - -10%

The body's temperature coefficients are 170 ppm/K and 0.4 ppm/K2 and the cap's
3.6 ppm/K, so the corners' process spread dominates. A long rppd into cap_cmim moves
+23% at slow and -20% at fast, a ratio of 1.53 from slow to fast, while the window
allows 0.63 / 0.43 = 1.47. A width that is R C alone therefore cannot keep one code
inside the window at all three corners, whatever its value at tt. Each rppd also has
two contact heads of 35 ohm um / w each, with a temperature coefficient of
-950 ppm/K and no wcs or bcs spread in the kit. In a 0.5 um square they carry about a
third of the resistance, which is why the short one moves so much less.

Design
------

late1, one gate after the squarer, drives 38 rppd squares of 0.5 um (15 kohm) into
6.6 fF of cap_cmim and the codes' 6 and 14.4 fF on switched bottom plates. An
inverter with a 4 um nmos and a 0.15 um pmos trips as the ramp passes about a third of
vdd, and two more gates, the last a nand with inj_en like the lead gate, make
trail_src. Three things narrow the spread. The squares put the heads' share into the
resistor. The trip is set mainly by the nmos threshold, which falls with temperature,
so the hot slow corner reads its ramp a little earlier. The lead edge leaves late1 through five gates and the trail through three after
the ramp, so some 55 ps of gate delay at tt comes off the ramp's time, and its growth at
slow takes back part of the R C's.

Results
-------

``python -m benches.refbuf --corner C`` at commit 8ad46b3, schematic, with the bench
loads of the top level (the sampler's clock gates and 16 fF on samp_clk, the ring's
injection pair and 12 fF on each line):

.. list-table::
   :header-rows: 1

   * - corner
     - code 0
     - code 1
     - code 2
     - code 3
     - code 1 at 2.4 GHz
     - code 2 at 1.8 GHz
   * - tt
     - 175 ps
     - 222 ps
     - 294 ps
     - 337 ps
     - 0.533 T
     - 0.529 T
   * - slow
     - 165 ps
     - 222 ps
     - 307 ps
     - 357 ps
     - 0.533 T
     - 0.553 T
   * - fast
     - 167 ps
     - 204 ps
     - 262 ps
     - 297 ps
     - 0.490 T
     - 0.471 T

Both defaults lie inside 0.43 to 0.63 T at every corner, the narrowest margin being
code 2 at fast, 0.041 T (23 ps). inj_n's widths lie 2 to 5 ps below inj_p's. The same
runs split code 1's width into the ramp (late1 to sense), the gates after it and the
lead edge's gates from late1:

.. list-table::
   :header-rows: 1

   * - corner
     - ramp
     - gates after the ramp
     - lead edge's gates
     - width
   * - tt
     - 283 ps
     - 124 ps
     - 178 ps
     - 222 ps
   * - slow
     - 321 ps (1.14)
     - 164 ps
     - 254 ps
     - 222 ps
   * - fast
     - 242 ps (0.86)
     - 95 ps
     - 130 ps
     - 204 ps

The ramp alone would hold the window at 0.53 T with about 0.025 T to spare at each
end. The net gate delay, 54 ps at tt, 90 ps at slow and 34 ps at fast, centres the
corners. The remaining 7 ps is the difference between the splitters.

The lead edge, the splitters, the output gates and the samp_clk path are those of
9243b9a apart from late1 (1 and 2 um, to drive the ramp) and late4 (0.5 and 1 um, at the
fanout it had when it drove the old delay line as well). Against 9243b9a's circuit in
the bench of commit c753b97, which differs from 8ad46b3's only in the width's parts, at
code 1:

.. list-table::
   :header-rows: 1

   * - figure
     - tt, before
     - tt, after
     - slow, before
     - slow, after
     - fast, before
     - fast, after
   * - reference edge to pulse start
     - 424.8 ps
     - 422.6 ps
     - 580.9 ps
     - 585.1 ps
     - 320.1 ps
     - 316.7 ps
   * - pulse start after samp_clk
     - 146.5 ps
     - 139.9 ps
     - 202.4 ps
     - 200.6 ps
     - 109.9 ps
     - 103.0 ps
   * - pulse centre after samp_clk
     - 254.7 ps
     - 251.0 ps
     - 367.1 ps
     - 311.5 ps
     - 180.2 ps
     - 205.1 ps
   * - pulse end after samp_clk
     - 362.8 ps
     - 362.1 ps
     - 531.8 ps
     - 422.5 ps
     - 250.5 ps
     - 307.1 ps

samp_clk comes 4 to 6 ps later after the reference edge, since late1's larger gates
load ref_n. The refbuf's power at code 1 and tt falls from 217.4 to 209.8 uW, and with
inj_en low from 87 to 38 uW.

Kicks at the defaults
---------------------

``python -m benches.kicks --corner C --pw 1 --replay --phases 36 --workers 3`` and, at
1.8 GHz, ``--mode 1g8 --pw 2``, commit 8facba3 (the circuit of 8ad46b3), schematic, band
and vctl from the band search's preset:

.. list-table::
   :header-rows: 1

   * - figure
     - 2.4 GHz, slow
     - 2.4 GHz, tt
     - 2.4 GHz, fast
     - 1.8 GHz, tt
     - 1.8 GHz, fast
   * - band, vctl
     - 4, 0.536 V
     - 11, 0.566 V
     - 19, 0.595 V
     - 21, 0.630 V
     - 31, 0.632 V
   * - pulse width in the ring deck
     - 224.6 ps (0.539 T)
     - 224.1 ps (0.538 T)
     - 206.0 ps (0.494 T)
     - 296.0 ps (0.533 T)
     - 263.2 ps (0.474 T)
   * - phases, largest gap (degrees)
     - 40, 14.0
     - 40, 13.5
     - 40, 26.2
     - 40, 14.2
     - 36, 30.7
   * - stable zeros (phase, beta)
     - 1 (13.3, 0.98)
     - 1 (22.5, 1.03)
     - 1 (31.8, 0.89)
     - 1 (29.9, 1.01)
     - 1 (39.2, 0.78)
   * - branch c_max, c_min (degrees)
     - +180, -180
     - +104.1, -180
     - +81.7, -180
     - +180, -180
     - +72.8, -180
   * - beta on the branch (inner)
     - 0.27 to 1.32 (0.97 to 1.18)
     - 0.32 to 1.19 (0.99 to 1.18)
     - 0.66 to 1.70 (0.66 to 1.70)
     - 0.34 to 1.19 (0.93 to 1.18)
     - 0.35 to 1.62 (0.35 to 1.62)
   * - runts on the branch (inner)
     - 5 (0)
     - 4 (0)
     - 0 (0)
     - 4 (0)
     - 0 (0)
   * - map's edges
     - +3.23%, -3.03%
     - +1.84%, -3.03%
     - +1.44%, -3.03%
     - +4.35%, -4.00%
     - +1.71%, -4.00%
   * - tap gains s0, s1, s2, s3
     - 0.42, 0.36, 0.31, 1.02
     - 0.40, 0.34, 0.27, 0.96
     - 0.68, 0.65, 0.62, 0.98
     - 0.43, 0.38, 0.32, 1.00
     - 0.82, 0.81, 0.80, 0.96
   * - CPU s
     - 600
     - 591
     - 864
     - 588
     - 785

Each scan has one stable zero and a timing tap above 0.8. At slow the branch runs the
whole cycle, past 70 degrees both ways. The fast scans' widest gaps (26 and 31 degrees)
lie on the advance side of the branch. At 2.4 GHz and fast the advance side steepens
near the branch's end, as it did with the delay-line pulse: beta is 1.70 from +81.7 to +65.2
degrees of correction. At 1.8 GHz and fast the 1.62 comes from two kicks 2.2 degrees
apart. Beyond 70 degrees beta falls to 0.27 at slow, under the plan's 0.3, and runts
stay on the branch outside 70 degrees at slow, tt and 1.8 GHz as before.

Open points
-----------

The squares narrow the corners only as far as the kit's model of the heads is right,
and the kit gives the heads no spread of their own. Cross corners (slow MOS with fast
passives and the reverse) were not run.
