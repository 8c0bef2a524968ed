Sampler timed a crossing that the pulse had already moved
=========================================================

The first dly trim took samp_clk from the pulse path's own gated lead edge, so even
its shortest code put samp_clk 40 ps after the pulse centre. A sweep of the code in
the loop's settling deck (tt, band 4, behavioural ring at N f_ref, tracking pump
off, one code a reference cycle after five cycles to settle) showed where the timing
latch decides: its decision on s2 flipped from late to early between codes 40 and 41,
with s2's falling crossing 55.1 and 53.0 ps after samp_clk's mid-swing. The latch
therefore decides about 54 ps after samp_clk at tt, and the nearest crossing it could
time was s2's falling one, some 210 ps after the pulse centre.

By then the pulse's correction has reached s2. After a pulse the ring's phase is
phi* + c(phi*), and since c(phi*) = N delta at lock, it moves with the free-running
offset delta by N (1 - 1 / beta), -0.19 N at beta = 0.84. Just before the pulse it
moves by N / beta, six times more. Timed after the pulse, one 2.3 ps trim step would
move the tracking loop's rest point by about 0.17%, and the sampler could hardly see
the free-running error at all as beta approaches 1.

The pulse path now starts about 150 ps after the edge that samp_clk's trim starts
from (four inverters between the squarer and the lead and trail gates), and the trim
starts from the squarer's output through a nand with inj_en. The latch can then decide
on s3's rising crossing, about 55 ps after the pulse centre in the strong lock state,
before the pulse reaches s3.

The default table entry was then set from the settling deck at tt. With the pulse
path delayed, code 59 put samp_clk 51.7 ps ahead of the pulse centre, and a ramp of
the free-running offset from -800 to +800 ppm (tracking pump off) moved s2's rising
crossing only from 65.4 to 58.6 ps after samp_clk, all of it read late. The behavioural
ring applies the pulse's correction to every stage at once, so its s2 follows the
offset more weakly than the transistor ring's would. The crossing must come about
54 ps after samp_clk, so the entry is code 63, four steps (about 8 ps) later.
