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
DC run at slow shows why: one hv unit needs 1.16 V of gate for the bias line's 59 uA, more
than vdd. The floating-emitter current of the input pair then moved the master with the
ring during the hold.

Fix
---

- Both master tails are hv mirrors whose sources sit on lv NMOS clock switches at the
  bottom (2 um under the two tracking units, 4 um under the five holding units). A DC run
  with the bias line at 50, 59 and 43.5 uA (tt, slow and fast) gives 83, 94 and 74 uA of
  tracking and 201, 227 and 179 uA of holding, the switches dropping 20 to 52 mV, and the
  tails saturated from about 0.4 V on their drains, which sit near 0.9 V.
- Opening the tracking switch alone left the tracking current flowing for over 100 ps at
  slow while it charged the tail's source, so a 2 um NMOS follower lifts that source as the
  hold starts, driven by an inv_1 copy of the hold clock. A 1 um PMOS to vdd lifted it
  sooner, but clock_n's rise at the hold's end then kicked the source to 1.292 V at fast,
  above the 1.26 V that an lv device may see. With the follower the ramp deck reads at
  most 0.90 V on the tracking switch and 0.51 V on the hold switch at fast.
- The clock latch's feedback inverter (now inv_1) drives only the latch; a second inverter
  from the same node drives the reset RC, the clock_n hold gates and the slave delay, so
  those keep the timing they had. The catch NMOS is 3 um instead of 2 um.

Tried and taken back: keeping the tracking switch on the input pair's emitters (hv, gate at
vdd, tail in triode) and moving only the hold tail over an lv switch put the turn 34 ps
earlier at tt (65.1 ps after samp_clk), but gave 1.38 ps of hysteresis at tt against 0.62
ps with both tails over lv switches.

Runs
----

The sampler bench (``python -m benches.sampler --corner CORNER``, schematic, ring stand-ins
from ideal sources, samp_clk from copies of the refbuf's last two stages and its route, as
wide as the refbuf makes it at the corner) after commit 0c53144. Each run of the aperture
search has two reference cycles, the first setting the previous decision from 20 ps
outside the searched window; the turn is bisected after a late and after an early
decision, and the hold is judged on both masters from the slave's opening to the hold's
end.

.. list-table::
   :header-rows: 1

   * - corner
     - samp_clk width (ps)
     - aperture (ps after samp_clk)
     - hysteresis (ps)
     - cycles whose master changed in the hold
     - CPU of the search (s)
   * - tt
     - 174
     - 99.2
     - 0.62
     - 0 of 36
     - 289
   * - slow
     - 269
     - 137.2
     - 0.24
     - 0 of 36
     - 257
   * - fast
     - 112
     - 76.1
     - 0.90
     - 0 of 36
     - 291

The bracket of each turn is under 0.3 ps. In both lock states the decision read late 15 ps
after the aperture and early 15 ps before it, with that state's polarity, at every corner.
An earlier run of the same search at tt on the circuit before the fix (samp_clk 175 ps
wide, first edge at 2 ns) turned at 43.3 ps with 1.10 ps of hysteresis.

What it costs
-------------

The turn now comes 56 ps later at tt than before the fix, because the tracking current
stops only once the follower has lifted the tail's source. The dly trim has to give that
back. The bench's pulse check, with the refbuf at dly code 63 and pw code 1, finds the
timed crossing 72.7 ps ahead of the pulse's arrival at s3 at tt and only 14.8 ps ahead at
slow, where samp_clk rises 4.2 ps after the pulse starts.

The bench's decision sweeps at tt (1 ps a cycle, run from ``benches.sampler.figures`` with
the aperture search's centre and source lead, after commit fe65422) turn at 98.6 ps in
both lock states, and the sampler draws 2.68 mW from vcc and 0.38 mW from vdd, 3.06 mW
against the budget's 3.0 mW for the two latches. The metastability search there resolves
every early decision within 861 ps, before the decision window opens at 1195 ps.
