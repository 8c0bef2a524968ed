vmid 10 mV below half of vdd
============================

The first vmid divider had an 8 um lv pmos enable switch in series with two equal
8 kohm rppd resistors. The switch's 270 ohm put vmid at 0.590 V at tt.

The switch is now 16 um wide (about 130 ohm) and the top resistor is 0.25 um shorter
to make up for it. vmid is 0.5998 V at tt, 1.2 mV low at slow and 0.9 mV high at
fast.
