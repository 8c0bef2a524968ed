Replayed refbuf off by 3 degrees without the reference's breakpoints
====================================================================

The first replay of the refbuf's output took the reference source out of the deck
along with the refbuf. Single kicks at tt (schematic, band 4, vctl 0.59245 V, pw code
1, eight phases 45 degrees apart, run by hand as ``make replay-check`` now runs them)
then differed from the full deck by up to 3.15 degrees at 214 degrees and 0.66
degree at 34 degrees. Two full decks whose time steps differ before the first edge
differed by 0.17 degree at 214 degrees and at most 0.06 degree elsewhere.

Cause
-----

The reference's PWL corners are breakpoints, and at each one ngspice cuts the step
and drops to first order for the whole circuit. In the full deck the ring's steps
therefore start again at every reference edge and at its fall 1.6 ns later, which
lies inside the kick's fitted crossings. Without the source the replay's steps fell
elsewhere relative to the pulse, and near the jump of c(phi) at 208 to 243 degrees a
small change in the integration moves the shift by degrees.

These were tried first, each at three or eight of the same phases. None kept every
kick within 0.5 degree:

.. list-table::
   :header-rows: 1

   * - replay
     - largest difference
   * - conductance moving with the line, linear table (filesource)
     - 3.15 degrees
   * - the same table through a PCHIP fit of the recorded samples
     - 3.32 degrees
   * - the pulse's resistance held constant
     - 0.92 degree (three phases)
   * - a stiff source on each line, linear or PCHIP table
     - 0.56 degree (three phases)
   * - 50 fF of output capacitance added to the conductance
     - 2.75 degrees (three phases)
   * - the refbuf's output stage kept as transistors, its inputs replayed
     - 4.13 degrees (three phases)
   * - a PWL source with a corner at every recorded sample, behind the conductance or stiff
     - 3.11 degrees (three phases)
   * - the drive recorded at a quarter of the step
     - 0.97 degree (three phases)

Fix
---

The replay deck keeps the reference source, into its 50 ohm alone
(``benches/replay.py``). ``make replay-check`` at tt (schematic) then gave every
difference within 0.16 degree, the largest at the jump (214 degrees).
