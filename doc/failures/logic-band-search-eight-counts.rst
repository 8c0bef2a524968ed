Band search counting its candidate twice
========================================

The band search of commit 9243b9a made five binary counts and then counted the
candidate and both its neighbours, eight counts in all, although the fifth count
had already been made at the candidate or at its upper neighbour. Its logic bench
(``lock_2g4`` alone, Icarus on the bench's plant) gave BAND 1312 reference
cycles, 8 counts of 164, and the start-up model counted the same eight.

The search now keeps the fifth count as the first of the three it compares. When
that count reads at or above 128 the candidate is the band it was made at, and
the bands on either side of it are counted; otherwise the candidate is the band
below, and that band and the one below it are counted. Of equal distances the
lower band wins, whatever the order of the counts. BAND now takes 7 counts (1148
reference cycles) and 6 when the candidate is band 0 or band 31, which the logic
bench checks in every case that locks and in ``band_edge_0`` and ``band_edge_31``.
