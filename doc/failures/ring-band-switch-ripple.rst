Band switches past 1.2 V from the ring's common-mode ripple
===========================================================

In the running check of the ring_ramp bench (tt, band code 21, vctl 0.6 V, a pulse
every 6.67 ns), the band switches that are on see up to 1.249 V from gate to plate,
against the 1.2 V rule for sg13_lv devices. The worst is in s0 (bits 0, 2 and 4 at
1.248 to 1.249 V), and the dummy stages reach 1.238 V. The vcc ramp with the bias off
stays at 1.200 V.

The gate sits at vdd and the plates are bled to gnd, so the DC stress is exactly
1.2 V. An on switch ties its two plates together, and the ring's common-mode ripple
(about 50 mV peak to peak on the dummy stages and 150 mV on s0, whose dump cascode
lowers the common mode for the length of each pulse) reaches the plates through the
band capacitors. The plates then swing about 30 to 50 mV below gnd.

The bits' bleeds now end on a node of each stage, ``bleed``, at vdd / 16 (75 mV at
tt) instead of on gnd. A 246 kohm and 16.5 kohm rhigh divider of vdd sets it, with a
150 fF cap_cmim against the plates' ripple. An on plate's deepest dip then stays 22
to 49 mV above gnd. A second, smaller excess showed in the injection deck, where the
logic drives the band lines through 1 kohm. The on switches' gates carry the plates'
ripple back into the lines, which rose 2 mV above vdd at tt and 3.7 mV at fast at
each pulse. A 0.6 pF cap_cmim from each band line to gnd at the ring's input holds
them to within 0.25 mV of vdd.

The ring_ramp bench gives these gate-to-plate figures for the on switches while
running (schematic, ideal band lines), before and after the change.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd
     - before
     - after
   * - tt
     - 1.20 V
     - 1.240 V
     - 1.165 V
   * - slow
     - 1.14 V
     - 1.186 V
     - 1.118 V
   * - fast
     - 1.26 V
     - 1.289 V
     - 1.211 V

The worst band switch figure of the check, which includes the gate against the bulk,
is now vdd itself at every corner. In the injection deck (the refbuf driving the
ring, band lines through 1 kohm, pw code 1, vctl 0.6 V, band 4 at tt and band 12 at
fast, every vector saved), the worst band switch reads 1.2001 and 1.2602 V after the
change, against 1.2400 and 1.2992 V before it. The last 0.1 to 0.2 mV above vdd is
the band lines' residual ripple, so this deck still finds the band switches beyond
the rule by that much.

The bleed level costs the on switches 75 mV of gate drive. Their resistance rises by
about a tenth, each on bit then adds a little less capacitance, and the free-running
frequency rises. The off plates also sit further from forward bias, which takes a
little junction capacitance off every band. The band bench's deck (schematic, ideal
band lines, tails' bleeds included) gives these changes at vctl 0.3, 0.6 and 0.9 V:

.. list-table::
   :header-rows: 1

   * - corner, band
     - before
     - after
     - change
   * - tt, 0
     - 2.4557, 2.6975, 2.9324 GHz
     - 2.4571, 2.6988, 2.9336 GHz
     - +0.060, +0.048, +0.040%
   * - tt, 4
     - 2.1710, 2.3986, 2.6271 GHz
     - 2.1756, 2.4045, 2.6345 GHz
     - +0.213, +0.247, +0.283%
   * - tt, 15
     - 1.6216, 1.8036, 1.9957 GHz
     - 1.6264, 1.8104, 2.0053 GHz
     - +0.294, +0.382, +0.482%
   * - tt, 31
     - 1.1744, 1.3078, 1.4517 GHz
     - 1.1766, 1.3112, 1.4565 GHz
     - +0.194, +0.260, +0.331%
   * - slow, 0
     - 2.0074, 2.1246, 2.2620 GHz
     - 2.0090, 2.1261, 2.2634 GHz
     - +0.078, +0.070, +0.064%
   * - fast, 25
     - 1.5300, 1.7711, 2.0242 GHz
     - 1.5314, 1.7736, 2.0285 GHz
     - +0.095, +0.142, +0.211%

The s0p swing moved by at most 1 mV and the ring's power rose by 0.03 mW. Wider
switches would win the gate drive back, but they load every off plate. A variant
with the bleed level at vdd / 12 and every switch 15% wider ran 0.47 to 0.51% slower
than before at band 4 and 0.59 to 0.64% slower at band 0, so the switches keep their
size and the bands run up to half a percent faster. That is a sixth of a band step,
and the band search picks the band at run time. The top band at slow gains 0.07%,
and the 1.8 GHz band at fast (band 25) at most 0.21%.

The running check covers band 21 at vctl 0.6 V only. The plates' dip grows with the
ring's common-mode ripple, so the margin at slow (22 mV) is the figure to watch when
the ring's currents or the injection change.
