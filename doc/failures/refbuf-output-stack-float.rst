refbuf: output gates' inner nodes floated past the rails with injection off
===========================================================================

The refbuf bench now reads every lv device's four terminals, those inside the kit's
flip-flop included, and prints the largest voltage across any pair over the whole
run and at seven quiet instants, 0.3 ns before reference edges, in two cycles with
injection and one without. A quiet pair above vdd fails the bench.

The bench of commit c753b97 on the circuit of 9243b9a (``python -m benches.refbuf
--corner C``, schematic) found the output gates' inner nodes off the rails between edges
with inj_en low:

.. list-table::
   :header-rows: 1

   * - node
     - tt
     - slow
     - fast
   * - nor_stack
     - 1.376 V
     - 1.285 V
     - 1.439 V
   * - nand_stack
     - -0.178 V
     - -0.147 V
     - -0.192 V
   * - worst pair (xnand_lead_n, drain to source)
     - 1.378 V
     - 1.287 V
     - 1.452 V

Only the lead was gated, so lead_bar stayed high and lead low while trail_bar and trail
kept switching. Each trail edge then left the node between the two series devices of
the nor (and of the nand) floating and kicked it through the gate overlap, and nothing
pulled it back until injection resumed. The new ramp with the trail left ungated gave
the same levels at tt.

The trail is now a nand with inj_en, sized as the lead gate, so with injection off it
holds trail_src high, nor_trail_p and nand_trail_n stay on, and both inner nodes sit on
their rails. The gated refbuf's power at tt fell from 87 to 38 uW as well.

What is left
------------

``python -m benches.refbuf --corner C`` at commit 8ad46b3, schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - refbuf's own devices, quiet, worst pair
     - 1.200 V
     - 1.140 V
     - 1.260 V
   * - kit flip-flop, quiet, worst pair (xtoggle.xn5, drain to source)
     - 1.395 V
     - 1.307 V
     - 1.467 V
   * - refbuf's own devices, whole run, worst pair
     - 1.377 V
     - 1.293 V
     - 1.466 V
   * - kit flip-flop, whole run, worst pair
     - 1.413 V
     - 1.326 V
     - 1.493 V

The refbuf's own devices stay within vdd between edges at every corner. The bench
still fails at every corner on the kit's sg13g2_dfrbp_1 that makes clk75: its inner
nodes net3, net7, net9 and net12 sit up to 0.2 V past a rail for half a cycle, each
between two series devices that are both off. Over the whole run nearly every switching
node passes a rail by 50 to 200 mV for a few ps at its edges through gate-drain
coupling, the output gates' and the trim's stacks most (xnor_lead_p gate to bulk,
xlead_buf1_p, xtrim_n), and the new ramp's gates by up to 0.11 V (edge, when inj_en
falls). These are printed and not gated. Neither is fixed here: the flip-flop is the
kit's cell, and the edge overshoot belongs to every CMOS gate of the block.
