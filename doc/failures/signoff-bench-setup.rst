Benches that ran by hand but not under sign-off
===============================================

Two faults showed only in the first runs of ``.ci/run`` on a clean clone; the
benches had run by hand before.

- Every deck stopped at once with "unknown subckt ... sg13g2_inv_4". By hand the
  bench runner includes the kit's whole cell library; under sign-off it used only
  ``$SIGNOFF_NETLIST``, which carries the kit cells that the blocks use, while the
  benches' own sources and loads use others (the ring_tune deck's inverter
  drivers). Fix: under sign-off the runner includes the kit's library ahead of the
  netlist; ngspice keeps the first definition of each cell and notes the repeats.
- The goal on ``blocks.k_ring_positive_bands`` ended as an error: a goal names the
  figure of a [[spec]] row, and no row carries that figure. Fix: the goal is gone,
  and the ``blocks`` bench fails at a corner where any band's tuning curve does not
  rise, so the sign of K_ring still gates every row of that bench.
