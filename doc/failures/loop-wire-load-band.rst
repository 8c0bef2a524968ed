Wire loads on the ring's nodes moved 2.4 GHz to the top of band 7
=================================================================

The top level carries an estimated wire capacitance on every net between blocks,
at about 0.2 fF/um of route. Each ring node gets 10 fF: two 15 um tap routes (the
sampler's and the divider's, copied onto the dummies of s0, s1 and s3 so that the
four stages stay equally loaded) and two 10 um routes to its phase buffers. inj_p
and inj_n get 12 fF each.

The loop bench's tuning run (the transistor ring with the bias cell, an idle
refbuf, the eight phase buffers, the tap loads and these wire loads) showed what
that does at tt (``python -m benches.loop --corner tt``, schematic). The band
bench's deck had no wire loads then and put 2.4 GHz in band 7 at vctl 0.5916 V.
With the wire loads the ring ran at 2.2150 GHz there, 7.7% slow, and reached
2.4 GHz only at vctl 0.837 V, 0.063 V (about 2%) below the top of the 0.3 to 0.9 V
control range.

The band bench's deck now carries the same wire loads. Its search then picks band 4
at vctl 0.5838 V, and the loop's tuning run finds 2.4038 GHz there and the rest
point at vctl 0.579 V, near the middle of the control range.
