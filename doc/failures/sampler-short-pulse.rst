Sampler clock lost in its own drivers
=====================================

The first sampler drove its hv nmos clock switches (w = 20 um, chosen for tail
headroom) from inverters on samp_clk. The 75 ps samp_clk pulse, arriving through two
sg13g2_inv_2 with 40 to 50 ps edges, reached only about 0.3 V at the hold switches, so the
master latches never took their hold current and the slaves never tracked. The switches
were cut to w = 5 um and 3 um, which costs tail current (the switch gate is at 1.2 V, so it
sets the tail node near 0.15 V and the mirror runs in triode), and samp_clk now only
drives one small and-or-invert latch and one small NOR gate. The latch holds the clock for
about 0.3 to 0.7 ns whatever the width of samp_clk, and its outputs drive the switches.
