Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and were given only the specification and the plan. Each finding came with a
failing case worked through by hand, and the plan was fixed before the first block
was drawn. The last column names the test or run that covers the fix as the
project stands, or says plainly that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - The tail of s0 is shared by both halves, so a tail pulse acts alike on a
       state and its mirror and the ring has two lock states half a period apart.
       A sampler on s0 alone pumps the wrong way in one of them and drives the ring
       to the edge of its locking range.
     - Timing latch on the stage that crosses at the stable zero, polarity latch on
       the stage 90 degrees away, decision = timing XOR polarity.
     - The kicks scan (``benches/kicks.py``, used by ``range`` and ``model``)
       prints both stable zeros with their beta; the ``loop`` bench fills in its
       kicks only around the zero its runs use and prints the zeros inside that
       window. With the pulse steering s0's tail into one load the two zeros are
       not half a period apart: 81.0 and 332.5 degrees at tt (the ``loop`` bench's
       kicks scan in the clean-clone run of commit 78db993, schematic). The
       sampler's timing and polarity stages are s2 and s0, which time the first
       state but not the second, where s2 crosses 31 ps after samp_clk and every
       decision of the settling run started there read early (same run). The
       ``loop`` bench no longer runs a settling run in the second state, and taps
       on the other stages for it are not built.
   * - R2
     - fatal
     - With the response periodic in T/2, a pulse T/2 wide has no locking force,
       and a 25 to 30% spread of a CMOS pulse width near it flips the sign between
       corners.
     - Pulse width between T/8 and T/4 at every corner, pw per mode from a width
       sweep, samp_clk taken from the inj_p net.
     - Every bench that injects chooses its pw code from a refbuf run at its corner
       (the code whose width lies nearest the middle of T/8 to T/4); the logic
       takes it from its table. The kicks scan runs at that width.
   * - R3
     - fatal
     - A pulse that only adds tail current cannot make s0 switch before its input,
       so it gives at most one stage delay (45 degrees) of advance, against the
       57.6 degrees that 1% at N = 16 needs.
     - The pulsed pair steers s0's tail current into one load (s0n) for the
       pulse; at least 70 degrees of advance and of retard at the slow corner.
     - c_max and c_min of the kicks scan in the ``range`` bench at every corner, and
       the lock_range rows. No share of s0's tail tried gives 70 degrees of
       advance at slow (``doc/failures/ring-injection-strength.rst``); the ring
       keeps a share of 0.6, and its upper edge is short of +1%.
   * - R4
     - fatal as written
     - A V-to-I whose current rises with vctl, fed to the cross-coupled pair, slows
       the ring (K_ring < 0) while the pumps assume K_ring > 0; acquisition slews
       vctl to a rail and fails.
     - The V-to-I steers a fixed stage current from the cross-coupled pair to the
       switching pair as vctl rises, at constant swing.
     - The ``band`` bench fails at a corner where a candidate band of either search
       (three bands a target) does not rise with vctl; ``make tuning-plot`` runs
       all 32 bands at tt.
   * - R5
     - serious
     - Coherent spur sources were added as if random; their amplitudes add, which
       gives -29.4 dBc against -35 dBc.
     - Amplitude budget with a plain sum held to -38 dBc.
     - Not covered yet: the ``spur`` bench on the closed loop with the extracted
       ring.
   * - R6
     - serious
     - The 75 MHz logic sees only some 1 ns decisions, a dead injection after ACQ
       looks locked, TRACK has no time-out and LOL retries for ever.
     - A ref_clk front end takes every decision and polarity bit; lock needs the
       polarity unchanged for 256 cycles and the count within 1; TRACK times out
       after 512 cycles; two LOL retries, then FAIL.
     - ``logic`` bench cases ``dead_injection`` (ends in FAIL), ``second_state`` and
       the count of every decision in ``lock_2g4`` (Icarus, plant on the model's
       cycle map).
   * - R7
     - serious
     - If the reference stops, the logic freezes with lock = 1 while the ring
       drifts.
     - A div_clk watchdog clears lock and returns the state machine to BAND.
     - ``logic`` bench case ``reference_stops``.
   * - R8
     - serious
     - With the ring off or vcc ramping, an off band switch's floating bottom plate
       rises to 2.1 to 2.3 V across a 1.5 V device, an uncascoded lv V-to-I drain
       reaches 2 V, and an npn13G2 tail passes its 1.6 V Vce limit.
     - A 100 kohm rppd bleeder on each bottom plate, every lv device that can reach
       a 2.5 V node cascoded or hv, no npn13G2 beyond 1.6 V in any state.
     - The vcc ramp with the bias cell's enable low, then the ring running, in the
       ``band`` bench at every corner; every bench fails on a "has exceeded" or
       "Warning from checkvalid" line. The ramp checks the ring's lv devices and
       HBTs only, not every block, and running some lv devices exceed the domain
       (``lv_overvoltage`` in ``signoff/pending``).
   * - R9
     - serious
     - The band plan assumed a 20% spread, but rppd and cap_cmim alone move the
       ring by +24.7% at fast and -19% at slow, leaving 1.3% and 2.3% of margin
       against 3%.
     - Bands cover 1.33 to 3.2 GHz at typical in five bits, fine span at least
       12.8%, the divider toggles to 4.0 GHz.
     - band_margin rows from the ``band`` bench at every corner, with the bias cell
       and the top level's wire loads. 2.4 GHz at slow is not held
       (``band_margin_2g4`` in ``signoff/pending``).
   * - R10
     - serious
     - Each npn13G2 instance draws its own area, and m = 4 shares one draw, so the
       phase spacing row passes for only 41% of seed sets.
     - Matched HBTs from four separate instances, converter pair at least 2 um2,
       swing at least 0.4 V.
     - Not covered yet: phase_spacing_mismatch row of the ``phases`` bench.
   * - R11
     - serious
     - The injection's beta is about 1, where the first-order corner formula is
       undefined, and above 1 the response overshoots.
     - The model uses the map's own noise transfer, valid for 0 < beta < 2.
     - ``tests/test_model_cycle_map.py``: the noise transfer against a direct run of
       the map at beta 0.5, 1.0 and 1.5, and the corner frequency only below 1.
   * - R12
     - minor
     - A five-step binary search never counts its final neighbours.
     - Count the final candidate and its neighbours; the closest wins.
     - ``logic`` bench cases ``band_edge_0`` and ``band_edge_31``; the ``band``
       bench's search counts the final code and its neighbours.
   * - R13
     - minor
     - Recomputed power is 36 to 39 mW against the plan's 32.5 mW.
     - Budget rebalanced to 35.5 mW with 4.5 mW of reserve.
     - power row at tt, from the ``loop`` bench's transistor run (all eight buffers
       on, both supplies).
   * - R14
     - minor
     - At 9 ppm a tracking step, the hand-over from ACQ takes 5.8 us and lock time
       approaches 20 us.
     - Tracking starts with larger steps until its first sign change.
     - lock_time row from the ``model`` bench at every corner; at slow no band
       holds 2.4 GHz, so that corner is open.
   * - R15
     - minor
     - At 3 us per device per time point, the blocks bench takes about 30 minutes a
       corner.
     - The bench's minutes are set, bisection is trimmed first, and the first loop
       measures its own time.
     - CPU time of every sign-off bench at each corner, measured by the
       clean-clone run and kept in the README.
Second review
-------------

A second reading of the plan and the specification found five more cases. The
fixes are in the plan; the last column says what runs now.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - samp_clk comes from the inj_p net, so the latch decides at an edge of the
       pulse, while the correction's stable zero lies inside it. Tracking then
       parks the ring's edge 13 to 26 ps from the zero.
     - A trimmable delay (dly) between the pulse and samp_clk, set by the logic
       from a CMOS speed reading.
     - In part. The refbuf has a 7-bit dly trim on samp_clk, and the pulse path
       starts about 150 ps after the trim's edge, so samp_clk can come ahead of the
       pulse. The logic's default table entry (code 63) comes from a sweep of the
       code and a ramp of the free-running offset in the tt settling deck, and the
       ``loop`` bench finds the rest point that it gives with the same ramp. No
       cmos_probe replica is built, so the same code stands at every corner
       (``sampler_alignment`` in ``signoff/pending``).
   * - S2
     - serious
     - A spur run started centred can end before tracking reaches its rest point,
       so a skewed sampler passes.
     - Start at the vctl where decisions alternate; read the spur only after both
       signs have appeared, and fail otherwise.
     - Not built yet: the ``spur`` bench (``reference_spur`` in
       ``signoff/pending``).
   * - S3
     - serious
     - The lock rows pass with tracking reversed or dead, because injection holds
       the ring while tracking moves it by a few ppm.
     - One settling run starts 120 ppm off the rest point on the side of the
       map's nearer edge and is locked only when the phase has settled, vc1's
       free-running error has reached the far side of the rest point (or come
       within one tracking step of it) during the run, and decisions of both signs
       appear after the cycles that the map takes to pull in the start's phase.
     - ``loop`` and ``loop_1g8`` benches, settling run; the tests of the settling
       verdict feed it a reversed and a dead pump, a sampler stuck on one decision,
       runs that stop short of the rest point from each side, and a run whose only
       change of sign falls in the pull-in, and expect 0
       (``tests/test_loop_settle.py``).
   * - S4
     - serious
     - 32 same-sign decisions in LOCK drop a good lock after a 0.3% step that
       injection holds.
     - Coarse tracking after 64 same-sign decisions, LOL only after 512.
     - ``logic`` bench cases ``step_in_lock`` and ``same_sign_limit`` (Icarus,
       plant on the model's cycle map).
   * - S5
     - serious
     - One port is both the pump's 1 ns pulse and the logic's held level.
     - trk_up and trk_dn pulses for the pump, early_level and polarity held for
       the logic and captured on the ref_clk edge after samp_clk.
     - In part. The logic captures held levels on ref_clk and counts every
       decision (``logic`` bench, ``lock_2g4``). The sampler still gives early,
       late and polarity only; the held early_level output is not built.

Review of the first transistor build
------------------------------------

The first whole loop was read against its netlists, benches and waveforms. The
fixes are in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - fatal
     - The loop holds a lock state in which the timing latch's stage does not
       cross at the sampling instant, so nine decisions in ten are early and the
       old loop's lock was injection's alone.
     - Take the timed stage from the state the transistor loop holds, never time
       an edge that the pulse makes, and print the phase at the pulse and the
       early and late counts.
     - The ``loop`` bench's settling run counts early and late decisions and is
       locked only with both signs; the transistor run prints the correction's
       sign and fails unless every judged decision fits one turn of the sampler.
       Since the sampler's slave follows the master only after it has resolved
       (``doc/failures/loop-sampler-decision-memory.rst``), the transistor run's
       decisions fit one turn at tt. The bench's one settling run at tt starts
       below the rest point, the side of the nearer edge; on commit 27faca3 it read
       28 late decisions and turned early only at its last, with vc1 189 ppm above
       the rest point, as the rest point found lies below the settling deck's
       turn, and the same start on the whole-cycle curve of commit 24455c4 read
       late to its end. The second state is not timed (R1, ``lock_transistors_tt``
       and ``sampler_alignment`` in ``signoff/pending``).
   * - B2
     - fatal
     - ph0 and ph4 lose edges to the pulse on s0, and ph1 to ph7 were never
       recorded in lock.
     - Phase buffers that follow the differential crossing; every loop deck
       writes all eight phases.
     - The transistor run counts the edges of every phase in each reference
       cycle and prints freq_err_ppm over all eight. The phase buffer is not
       redesigned yet (``lock_frequency_error`` in ``signoff/pending``).
   * - B3
     - serious
     - The kicks, driven by kit inverters, predicted an upper edge half the
       bisection's.
     - Kicks through the refbuf at 72 or more phases over the whole cycle; no
       kicks figure is used until the map's edges match the bisection.
     - ``benches/kicks.py`` drives the pulses through the refbuf at 72 phases,
       unfolded; the ``range`` bench prints the map's edges beside the
       bisection's and their gap.
   * - B4
     - serious
     - Every block bench used ideal 50 uA bias lines at every corner.
     - Bias every sign-off bench from the bias cell at its corner.
     - ``band``, ``range``, ``model``, ``loop`` and ``loop_1g8`` decks take their
       bias lines from ``blocks/bias.spice``; so does the vcc ramp. The design
       testbenches outside sign-off (refbuf, sampler, div2, phbuf) still use
       ideal lines.
   * - B5
     - serious
     - The lock judge compared only the first and last phases, so a wander of
       28 ps or a drift of 31 ppm read as lock.
     - Judge the largest excursion from a line fitted over all judged instants,
       at most 3 ps.
     - ``benches/judge.py`` (``loop_lock``, ``injected_run``) with the tests of
       ``tests/test_judge.py``: a wander that returns, a slow drift, a period-2
       hop, a 31:2 orbit with a runt, a true lock with a runt on the injected
       stage.
   * - B6
     - serious
     - Dividers at the top band at fast, the pump near the ends of vctl and the
       refbuf's pw codes at slow and fast were never simulated, and benches typed
       the pw code by corner name.
     - Block benches cover them at every corner; pw and dly come from the logic.
     - The ``band`` bench runs both dividers, the divider's phase buffer and div34
       at band 0, vctl 0.9 V, in both modes at every corner. The pw code is chosen
       by each bench from a refbuf run at the corner, and by the logic from its
       table. The pump at vctl 0.3 and 0.9 V is not yet a sign-off figure.
   * - B7
     - serious
     - The review table claimed coverage that the benches did not give.
     - Each cell says what actually runs.
     - This table; the R1 and R8 rows are corrected.
   * - B8
     - serious
     - No wire load on any net between blocks.
     - Estimated capacitance on every inter-block net, tap routes copied onto the
       dummies.
     - ``blocks/drynx.spice`` carries 0.2 fF/um on every net between blocks; the
       ring's benches carry the same loads on the ring nodes and injection lines
       (``doc/failures/loop-wire-load-band.rst``).
   * - B9
     - serious
     - The clean-clone CI took 111 of its 120 minutes.
     - Two-run scheme, KLU and save, short benches split by row.
     - The ``loop`` benches are the two-run scheme; ``band``, ``range`` and
       ``model`` are short benches; the README's CPU table is from the
       clean-clone run.
   * - B10
     - serious
     - No injected run beyond either edge beats; the beat extremes were the two
       means of a 31:2 orbit.
     - Judge each run's kind before reading extremes; the method comparison stays
       a row, printed unmet while the ring does not beat.
     - The ``range`` bench prints each run's kind and reads extremes only from a
       run that beats (``injected_run``, coverage of the circle).
   * - B11
     - fatal
     - The locking-range rows read met on a false count: runts on s0 were counted
       as ring cycles.
     - Count on an uninjected stage, judge lock by the phase at every pulse, and
       make the injection strength a design variable.
     - The ``range`` bench counts on s2 with ``injected_run``; the ring's pulse
       now steers a set share of s0's tail (``doc/failures/ring-injection-strength.rst``
       records the shares tried). The advance at slow is still short of
       70 degrees.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - fatal
     - In the state the loop holds, no s2 crossing falls in the window that
       samp_clk can reach, and s0's edge there is the pulse's own.
     - Tap s1 and s3 too, never time s0's pulse-made edge, allow samp_clk from the
       lead square, and give dly about seven bits at 2 ps steps.
     - In part. samp_clk now comes from the reference edge through the dly trim,
       ahead of the pulse, and the timing latch decides on s2's rising crossing
       near the pulse centre, before the pulse reaches s2. The taps on s1 and s3
       are not built (``sampler_alignment`` in ``signoff/pending``).
   * - P2
     - serious
     - Injection pulls the phase in within a pulse or two, so coarse tracking
       until the first sign change stops at once and LOCK comes off centre.
     - Ignore decisions for 16 cycles after inj_en and after a polarity change;
       coarse after 64 same-sign decisions; LOCK after four sign changes in the
       last 64.
     - ``logic`` bench cases ``dead_pump``, ``handover_low``, ``handover_high``,
       ``step_in_lock``.
   * - P3
     - serious
     - pw and dly chosen from the band do not follow the CMOS.
     - A CMOS speed probe read by the logic indexes the pw and dly tables.
     - In part: the logic reads a speed code and indexes its tables (``logic``
       bench). The refbuf's cmos_probe replica is not built.
   * - P4
     - fatal at slow
     - At slow the top band holds 2.4 GHz with 1.2% margin, and wire loads use it
       up.
     - Plan the bands from slow with bias-cell currents, wire loads and an
       extraction allowance of 0.85.
     - ``band`` bench at every corner with the bias cell and the wire loads: at
       slow no band holds 2.4 GHz. Loads of 368 ohm at 1.15 mA, tried on a copy of
       the ring, hold it in band 1 with about 4% but not with the 0.85 allowance;
       they are not in the ring yet (``band_margin_2g4`` in ``signoff/pending``).
   * - P5
     - serious
     - The revised benches need about 1,350 core-minutes against 420.
     - Short benches split by row, budget 360, aim 240.
     - The README's CPU table from the clean-clone run.
