Phase buffer's CMOS nodes pass the supply
=========================================

The buffer bench now reads, for every lv MOSFET of the buffer, the largest voltage
across any two of its terminals over the whole run, and every npn13G2's Vce, from the
device list of the buffer's own netlist. The earlier figure was the spread of a
hand-kept list of nodes.

With the present buffer (``benches.phbuf``, the working tree on top of commit e3f2425,
schematic) the 2.4 GHz drive reads 1.244 V at tt, 1.186 V at slow and 1.304 V at fast,
against the 1.2, 1.14 and 1.26 V of the 1.2 V domain's supply. The enabled ramp reads
1.212 V within the vcc ramp and 1.218 V over its enable steps at tt. The worst devices
are the output stage and the stages before it: ``out`` reaches 1.244 V at tt and 1.304 V
at fast, and ``z``, ``ya`` and ``yb`` pass the rails by 8 to 41 mV at tt.

Cause: each inverter's output overshoots its rail when its input keeps moving after the
output has switched, since the gate-drain overlap couples the input's edge onto the
output while the on device holds it through its channel resistance. The overshoot grows
with the input's slope, and the buffer's stages drive each other with fast edges.

Fix: none yet. The trial buffers of ``doc/failures/phbuf-follower-coupled-converter.rst``
passed the supply by 3 to 9 mV on their output, from the same coupling, after bias-line
kicks on their mirror nodes had been held with capacitors. The bench prints the figure
as ``lv_worst_v`` in the drive cases and as ``lv_ramp_worst_v`` and ``lv_run_worst_v`` in
the ramp cases, and does not judge it.
