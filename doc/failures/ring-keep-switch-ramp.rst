Keep switches of the ring's latch tails during the vcc ramp at fast
===================================================================

The ``band`` bench's vcc ramp with the bias cell's enable low (clean-clone run,
fast corner, schematic) finds the drain of every latch tail's keep switch at
1.94 V against its bulk, an sg13_lv_nmos that must stay inside the 1.2 V domain.
At tt the same check reads 1.20 V at worst.

The keep switch is the always-on lv device between the tail's unit copies and its
hv cascode, added when the pulse was made to steer only a share of s0's tail.
With the bias off no tail unit conducts, so nothing holds the node between the
keep switch and the cascode. Leakage alone sets it, and at fast it settles 0.24 V
above the cascode's gate (casc, 1.70 V from the V-to-I's divider at vcc 2.625 V),
which gives the 1.94 V. The switching tails' nodes were inside the limit only
because the off steer and balance switches leak towards the bled dump node, and
they read 1.09 V at fast.

Each tail, switching and latch, now has a 1 Mohm rhigh bleed from the unit copies'
drain (k) to gnd. With the bias off it draws about 1 uA through the keep switch and
the cascode, so the cascode's source sits one threshold below casc instead of
floating. While running, the bleed takes 0.25 to 0.6 uA, against the 100 uA or more
that each tail's kept units carry alone. The bleed is on k rather than on the
cascode's source because k is lower while running, and its body capacitance then
loads the current sources, not the cascode's source.

The ring_ramp bench (schematic, band 21, vctl 0.6 V) gives these figures before and
after the bleeds. The highest tail node is the largest voltage that any a, k or t
node of the eight tails reaches during the ramp.

.. list-table::
   :header-rows: 1

   * - corner
     - highest tail node, before
     - after
     - worst lv device in the ramp, before
     - after
   * - tt
     - 1.015 V (latch tail)
     - 0.931 V (switching tail)
     - 1.200 V
     - 1.200 V
   * - slow
     - 0.973 V (switching tail)
     - 0.881 V (switching tail)
     - 1.140 V
     - 1.140 V
   * - fast
     - 1.941 V (latch tail)
     - 1.021 V (switching tail)
     - 1.941 V (keep switch, drain to bulk)
     - 1.260 V

After the change the worst lv device of the ramp is a gate at vdd against its bulk
at every corner, and no drain or source of the tails' switches passes 1.03 V.

A variant with the tails' bleeds alone moved the free-running frequency at tt, band
4 by -0.031, -0.042 and -0.048% at vctl 0.3, 0.6 and 0.9 V
(``benches.band.run_band``, schematic). The bleeds' current reaches both the
switching and the latch pair, so their effects on the frequency partly cancel. The
same change ends the band bits' bleeds above gnd. That part and the frequencies with
both are in "Band switches past 1.2 V from the ring's common-mode ripple".
