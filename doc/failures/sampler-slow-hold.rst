Sampler master does not hold at the slow corner
===============================================

Symptom
-------

At the slow corner (ss, 125 C, vcc 2.375 V, vdd 1.14 V) the polarity latch changed its
decision during the hold, so that one cycle gave both an early and a late pulse.

Causes
------

The clock latch on samp_clk did not set within the pulse. Its feedback inverter also drove
the reset RC, the clock_n gate and a slave clock gate, so it rose too slowly, the latch hung
near mid-rail for about 0.6 ns and clock_n partly returned, which let the master track
again. Moving those loads onto the strong clock output made the latch set cleanly at slow,
but at tt the decision then depended on the previous one by about 6 ps, so that change was
taken back.

The hold switch, an hv NMOS with its gate at vdd, left the hold tail near 0.11 V, so the
six-unit mirror ran deep in triode and the hold current was far below its 230 uA at tt. A
DC run at slow shows why: the hv NMOS needs 1.16 V of gate for the bias line's 59 uA in one
unit, more than vdd. The tracking switch had the same fault. The floating-emitter current
of the input pair then moved the master with the ring during the hold.

Fix
---

- Each master tail is an hv mirror whose source sits on an lv NMOS clock switch at the
  bottom (2 um under the two tracking units, 4 um under the five holding units). The
  switches see at most the tail's source, which the bias line's gate keeps below about
  0.3 V while the tail runs and near ground when the bias is off, so no lv device can reach
  the 2.5 V domain. The tails' drains stay near 0.9 V at slow, out of triode.
- Opening the tracking switch alone left the tracking current flowing for over 100 ps at
  slow while it charged the tail's source, so a 1 um PMOS lifts that source to vdd on the
  same clock_n edge.
- The clock latch's feedback inverter (now inv_1) drives only the latch; a second inverter
  from the same node drives the reset RC, the clock_n hold gates and the slave delay, so
  those keep the timing they had at tt. The catch NMOS is 3 um instead of 2 um.

A first version took the hold clock from clock_n through an inverter; at slow it rose about
100 ps after tracking had stopped, and the master's outputs drifted back to their common
level in between, so the hold clock stays one gate from the latch node.

Runs
----

The sampler bench's aperture search (``benches.sampler.aperture``, schematic, ring stand-ins
from ideal sources, samp_clk from copies of the refbuf's last two stages and its route with
a 175 ps pulse) after commit ea50296. Each run has two reference cycles, the first setting
the previous decision from 20 ps outside the searched window; the turn is bisected after a
late and after an early decision, and the hold is judged from the slave's opening to the
hold's end on both masters.

.. list-table::
   :header-rows: 1

   * - corner
     - aperture (ps after samp_clk)
     - hysteresis (ps)
     - cycles whose master changed in the hold
     - runs
     - CPU (s)
   * - tt
     - 89.8
     - 0.88
     - 0 of 46
     - 28
     - 392
   * - slow
     - 124.8
     - 0.55
     - 0 of 36
     - 17
     - 249
   * - fast
     - 69.0
     - 1.34
     - 0 of 36
     - 18
     - 364

The tt run was made before the search took its turn from the measured crossings, so it
needed ten more runs to place them. Both lock states gave late 15 ps after the aperture
and early 15 ps before it, with the polarity of their state, at every corner.
