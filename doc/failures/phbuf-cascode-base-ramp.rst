Cascode base on vdd fails the ramp deck
=======================================

The first cascoded tails had their npn cascode's base on vdd. The buffer bench's ramp
cases (``phbuf_ramp.sp``: vdd up, vcc from 10 mV, bias lines off until 1.5 us) then
failed in three ways (runs by hand on trial netlists, the working tree on top of commit
823111a, schematic):

- with a 300 kohm rhigh from each emitter node to gnd, the enabled ramp's operating
  point had no solution at slow (gmin and source stepping stopped on singular matrices);
- with nothing on the emitter nodes, the second cascode reached ``|Vce|`` of 1.600 to
  1.604 V during the vcc ramp at tt, slow and fast, against the model's 1.6 V;
- with a 300 kohm rhigh from each cascode's emitter to gnd instead, the operating point
  at fast again had no solution.

Cause: with vcc low and vdd up, the cascode's base-collector and base-emitter junctions
are forward biased from vdd, and the nodes between the off tail and the off pair are
held only by junction currents.

Fix, in the trial buffers: the cascodes' base is vb, a rhigh divider from vcc (0.485
vcc, 95 fF to gnd), so every node of the CML stages scales with vcc while it ramps, and
a 300 kohm rhigh keeps each cascode's emitter defined while the bias line is down.
Without that resistor the vb version stopped with "timestep too small" at the bias step
at slow. With both, the ramp cases pass at tt, slow and fast. No trial buffer was kept.
