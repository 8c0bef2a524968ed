refbuf: samp_clk narrower than the pulse
========================================

The first sampler clock buffer (two inverters of 1 and 2 um nmos) delayed the
rising edge by 64 ps and the falling edge by 36 ps. At the shortest code
samp_clk was 35 ps wide and peaked at 79 % of vdd, against a 62 ps pulse on
inj_p.

The buffer was slow on the rising side because inj_p rises more slowly than
it falls. Its first inverter now has a stronger nmos (p/n 1.5) and its second a
stronger pmos (p/n 3.2). The two delays are now 47 to 57 ps at tt, samp_clk is
within 10 ps of the inj_p width at every code, and a dummy copy of the first
inverter on inj_n keeps the two output loads equal.
