Enable switch in the follower tails
===================================

The first enable circuit put an sg13_hv_nmos switch (w=4u l=0.45u, gate on en)
between the source of each follower tail and gnd. At 150 uA the switch dropped
about 100 mV, which degenerated the tail against the bias line's diode, so each
follower carried 78 uA instead of 150 uA. A switch wide enough to drop only a
few millivolts would be several hundred microns of hv device.

The tails now keep their sources at gnd, like the diode in the bias block, and
enable switches their gates instead: a long sg13_lv_pmos passes ibias_buf to the
tail gates and a small nmos pulls them to gnd while en is low. The pass device
draws no current from the line, and its length makes the tails turn on over
about 40 ns, which keeps the emitter step coupled into the inverter inputs
within the rails (phbuf_ramp.sp).
