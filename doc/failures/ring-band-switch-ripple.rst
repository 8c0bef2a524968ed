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

This is not fixed in this cut. Two fixes keep the plates' DC near 0 V and remove
the excess: ending the bleeds on a shared node about 60 mV above gnd (a low-value
rppd divider of vdd with a cap_cmim to gnd) instead of on gnd itself, or adding a
switch to gnd on each plate that turns on with its bit. The first costs a divider.
The second adds drain capacitance to every off plate and lowers the top band.
