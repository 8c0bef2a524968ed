refbuf: trimmed sampler clock short of full swing
=================================================

The first sampler clock after the dly trim was a nor of the squared trim edge and a
copy delayed by a weak inverter, driving samp_clk directly. In the loop's settling
deck at tt (behavioural ring, real sampler) samp_clk peaked at 0.74 V, so the
sampler never resolved and gave no early or late pulse in 30 reference cycles. The
trim's own bench had loaded samp_clk with one 6 um gate and met full swing; the
sampler's clock pins and the 16 fF route take more.

The nor's series pull-up cannot charge that load within a 150 ps pulse. The nor
now drives a small inverter and a 2.5/8 um output stage, as the old clock from the
inj_p net had, and samp_clk reaches vdd in about 175 ps at tt (115 ps at fast, 265 ps
at slow). The two inverters add about 55 ps to the clock's base delay.
