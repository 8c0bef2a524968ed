Injection lines above vdd from their driver's own feedthrough
=============================================================

In the running check of the ring_ramp bench (schematic, band 21, vctl 0.6 V), the
worst lv devices of the ring are s0's normal and steer switches, gate to bulk. Their
gates are inj_n and inj_p, and the two lines pass vdd at every pulse.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd
     - inj_n, highest
     - inj_p, highest
     - inj_n with the refbuf driving
   * - tt
     - 1.20 V
     - 1.280 V
     - 1.269 V
     - 1.240 V
   * - slow
     - 1.14 V
     - 1.238 V
     - 1.204 V
     - 1.176 V
   * - fast
     - 1.26 V
     - 1.330 V
     - 1.327 V
     - 1.297 V

The excess comes from the driver, not from the ring. The bench drives each line
from a kit inverter (sg13g2_inv_4) whose input has 30 ps edges. At fast, inj_n
peaks 12 ps after its inverter's input starts to rise, before the output has begun
to fall, while the switches' common source under the gate has moved by only 30 mV.
The input's edge reaches the output through the inverter's own gate-drain
capacitance while the pmos still holds the output high. inj_p dips below gnd at the
same instant in the same way, and its peak above vdd comes at the other edge. The
last column is from a run of the injection deck with every vector saved (the refbuf
driving the ring, pw code 1, vctl 0.6 V, bands 4, 0 and 12 at tt, slow and fast).
There the NAND's lead input couples into inj_n in the same way, and inj_p stays
below vdd because its pulse is too short to reach it.

This is not fixed. The line itself passes vdd, so every lv device on it sees the
excess, the refbuf's own NAND nmos and keeper among them. The ring can only keep the
excess off its own gates. A series resistor or a capacitor to gnd slows the
injection edges. A divider that holds the gates' high level below vdd by more than
the peak draws static current from the refbuf and weakens the normal switch, and
then s0 no longer matches its dummies. Each of these changes the pulse that the ring
sees, whose strength was set by the kicks scan and the bisection. The fix belongs in
the refbuf's output stage, whose own feedthrough sets the peak. The bench's stand-in
inverter overshoots about twice as much as the refbuf does, so the ring_ramp figure
is not the chip's.
