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
     - Kicks through the refbuf at 36 or more phases over the whole cycle; no
       kicks figure is used until the map's edges match the bisection.
     - ``benches/kicks.py`` drives the pulses through the refbuf, or through its
       recorded output where ``make replay-check`` shows c(phi) within 0.5 degree
       of the full deck, at 36 phases unfolded (the ``range`` and ``model``
       benches), the ``model`` bench with the interval around each stable zero
       split to 2.5 degrees; the ``range`` bench prints the map's edges beside the
       bisection's brackets and whether each lies inside its bracket.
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
       at band 0, vctl 0.9 V, in both modes at every corner. Every bench takes the
       logic's pw code of its mode (1 at 2.4 GHz, 2 at 1.8 GHz) and fails when the
       refbuf run at the corner puts its width outside 0.43 to 0.63 T. The pump at
       vctl 0.3 and 0.9 V is not yet a sign-off figure.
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
     - Replaced by C10's fix: no speed probe and no tables. The pulse width now
       comes mainly from an rppd and cap_cmim ramp, so that one code a mode lies
       within 0.43 to 0.63 T at every corner (``doc/failures/refbuf-pulse-width-spread.rst``),
       and dly comes from CAL. Cross corners are not run.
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

Review of the second transistor build
-------------------------------------

The second build (0.6 of s0's tail steered, the two-run loop, the logic and the
model at every corner) was read against its benches, with kicks scans at tt, a
reversed pump against the loop bench, mutants of the logic against its bench and
a CPU projection of every bench still to come. The fixes are in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - fatal
     - At tt c(phi) has two stable zeros. The strong one at 81 degrees, the state
       the sampler times, holds only +9 to -114 degrees, and the range bench's
       upper edge belongs to the weak one at 332 degrees.
     - One stable zero and one monotonic branch through it, from at most -70 to
       at least +70 degrees at slow, beta 0.3 to 1.5, no runt on s0, with pulse
       width and share chosen together.
     - In part. The pulse now steers 19 of 32 units (0.59) of s0's tail for
       0.53 T (``doc/failures/ring-injection-strength.rst``). The kicks bench at
       slow, tt and fast (commit 9204e9a, schematic, 36 phases) gave one stable
       zero at 18.6, 25.9 and 29.8 degrees, with the branch from +114.6, +111.7
       and +88.9 degrees of advance to the wrap at -180 degrees, and one zero at
       1.8 GHz at tt. The kicks report fails on a second stable zero, and the
       range bench counts a run as locked only at a phase on the timed branch and
       without runts on s0. Still open: s0 makes runts on the branch beyond +70
       degrees (1 at slow, 3 at tt), and beta reaches 1.82 at slow beyond +-70
       degrees and 1.86 at fast inside it (``ring_injection_branch`` in
       ``signoff/pending``).
   * - C2
     - serious
     - A ring started in the weak state is led by its own decisions to a false
       rest 14 to 20 degrees below the weak zero, which the lock rule accepts.
     - One stable zero; a polarity reading of another state at CAL's final code
       restarts CAL, and the second restart ends in FAIL.
     - The kicks scans at slow, tt and fast show one stable zero, so no second
       state remains to be led into. CAL's final check reads 8 decisions at its
       code and counts a reading of the other state as a miss; the first miss
       restarts CAL and the second ends in FAIL (``logic`` cases
       ``second_state``, ``hop_in_cal``, ``turn_below_trim``). At slow a second
       state half a ring period away would read the timed polarity at its own
       turn (code 88) and CAL would calibrate to it, so there the kicks' one
       stable zero is what excludes it.
   * - C3
     - fatal
     - One dly code at every corner: at fast the rest search finds no turn, at
       slow the timing latch turns beyond 95 ps and its master does not hold.
     - The logic calibrates dly in a CAL state with the ring free-running at
       N f_ref; the master holds at slow; the sampler bench measures the aperture
       at every corner.
     - In part. Both master tails of the sampler now sit on lv clock switches,
       and the sampler bench (commit 0c53144, schematic) counts no master that
       changes its decision during the hold in 36 cycles at tt, slow and fast,
       with the timing latch turning 99.2, 137.2 and 76.1 ps after samp_clk and
       0.62, 0.24 and 0.90 ps of hysteresis. The logic's CAL state sets dly
       (``logic`` cases ``lock_2g4``, ``lock_slow``, ``lock_fast``), and the
       ``loop`` bench runs CAL's own search in its settling deck before every
       settling run; the rest must lie within 300 ppm of N f_ref there.
   * - C4
     - fatal
     - At slow no band holds 2.4 GHz with the wire loads.
     - Top band at least 2.91 GHz at slow on the schematic; followers on the ring
       nodes cut to about 5 mW.
     - The ``band`` bench at every corner. The ring now has 357 ohm loads, 32
       units of 50 uA a stage and a cascode bias from a replica on a bias unit,
       and its dummy taps run on half units. Band 0 spans 2.569 to 2.988 GHz at
       slow and 3.328 to 3.848 GHz at tt (band deck, commit 48b4e55,
       schematic), and the band bench at slow, tt and fast gives margins of
       7.14, 9.38 and 10.12% for 2.4 GHz. The followers on the ring nodes draw
       about 6.1 mW by a count of bias units. The power row is read from the
       transistor loop run at tt.
   * - C5
     - fatal for every landing
     - With the slow band restored and every part added as the benches were
       written, CI needs about 1,470 core-minutes.
     - Locked rows reordered so the loop benches start first; refbuf replayed in
       the ring benches; 36 kicks; bisection bracket from the map; unlocked runs
       stopped at their slip; one settling run a corner; per-bench budgets.
     - The README's CPU table and schedule from the clean-clone run of commit
       1620c80, 55.2 minutes with the slow ring benches still stopping at their
       band search. Under CI's load every bench but the logic still misses its
       budget at tt or fast (``ci_time`` in ``signoff/pending``). The refbuf
       replay is checked at tt by ``make replay-check``.
   * - C6
     - serious
     - Four mutants of the logic (no count check in TRACK or in LOCK, the
       256-cycle polarity rule halved, no 16-cycle ignore window) passed every
       case of its bench, and no case put the ring at N + 1.
     - Cases with the ring at 17/16 in TRACK and in LOCK; every locking case
       checks the 256-cycle rule and the ignored decisions.
     - ``logic`` bench cases ``harmonic_track`` and ``harmonic_lock``, and checks
       in every case of the polarity rule and of the decision totals pulse by
       pulse. The four mutants are patches in ``tests/faults/`` that
       ``tests/test_logic_faults.py`` applies to a copy, and the bench fails on
       each. The checks found that the lock rules took decisions from pulses
       without injection (``doc/failures/logic-ignore-window-start.rst``).
   * - C7
     - serious
     - ACQ needs an exact count of 128 twice, which the PFD's alignment of
       div_clk with the sampling clk75 edge makes random.
     - ACQ accepts 128 +-1 twice in a row.
     - ``logic`` case ``acq_counts`` (counts of 128 + e(k+1) - e(k) from an
       aligned edge, seeded); the mutant needing an exact count
       (``logic_acq_exact_count``) fails it.
   * - C8
     - serious
     - The band search counts eight times where seven suffice.
     - Seven counts, reusing the last binary step's count.
     - The logic's search reuses its fifth count and takes seven (six at band 0
       or 31); every locking case of the ``logic`` bench checks BAND's length
       against the model's counts (``doc/failures/logic-band-search-eight-counts.rst``).
   * - C9
     - moderate
     - The reset case passed with enable's reset removed, because Icarus takes an
       unknown ``if`` as false and addr floated.
     - Reset case drives addr to 0 and checks every output, state and enable on
       every cycle.
     - ``logic`` bench ``reset`` case; the mutant without enable's reset is
       ``tests/faults/logic_enable_no_reset.patch``, and the bench gives 160
       unknowns on it.
   * - C10
     - moderate
     - pw and dly follow every CMOS reading in LOCK, so a reading on a table
       boundary switches pw in lock.
     - No tables: pw per mode, dly set once by CAL and held in LOCK.
     - The tables and the speed reading are gone: pw is one field a mode and dly
       changes only while injection is off. The ``logic`` case
       ``dithering_in_lock`` writes both pw fields and the dly override in LOCK
       and checks pw and dly on every cycle.
   * - C11
     - serious
     - A reversed pump is caught only by a magnitude check of the settling run,
       and nothing compares vc1's movement with the decisions.
     - The settling run judged by vc1's step against each counted decision, the
       free-running error crossing the rest point and ending within 300 ppm of
       N f_ref, and both signs after the ignored cycles; the deck instantiates
       the top level.
     - The ``loop`` bench's settling deck is ``blocks/drynx.spice`` with only
       the ring's and dividers' definitions replaced, and its run is locked only
       when vc1 steps the way of at least nine in ten counted decisions, vc1's
       error crosses the rest point, ends within 300 ppm of N f_ref and
       decisions of both signs follow the ignored cycles; the transistor run
       checks vc1's step after each decision too. ``make reversed-pump`` applies
       ``tests/faults/loop_pump_reversed.patch`` to a copy and runs the settling
       run at tt; its result is in the README.
   * - C12
     - serious
     - ACQ leaves while its slow pole still decays, so CAL calibrates to a ring
       770 to 900 ppm off at slow.
     - The PFD stays on 2 us after the counts; the model prints the held error.
     - ACQ keeps the PFD on 2 us after its counts; the plant's ACQ is a type-II
       loop with the slow pole, and ``acq_slow_pole`` checks the error held at
       CAL's entry within 100 ppm (the mutant ``logic_acq_no_hold`` leaves
       794 ppm). The model bench prints the held error at CAL's entry.
   * - C13
     - fatal at slow
     - CAL's binary search is not monotonic, since timing XOR polarity repeats
       every T/2 of delay.
     - Coarse steps of about T/8 to the window where polarity reads the timed
       state, then bisection inside it.
     - CAL steps up by 16 codes from code 0 and bisects below the first hit; the
       plant's decision repeats every T/2 of delay at each corner's trim step,
       and ``lock_slow``, ``lock_2g4``, ``lock_fast`` and ``cal_maps`` land on
       the first code above the turn (the mutant ``logic_cal_no_coarse`` ends on
       code 127 at slow).
   * - C14
     - serious
     - A timing tap on s1 times an edge that carries the pulse's correction, so
       tracking is dead at beta 1.
     - Time a crossing that comes before the pulse can reach its stage.
     - The sampler's timing latch now taps s3 and its polarity latch s1. The
       kicks bench prints each stage crossing's shift per degree of phase error
       before the pulse and fails when s3's is below 0.8: 0.96, 0.94 and 1.03 at
       slow, tt and fast, against 0.27 to 0.65 on s0, s1 and s2 (commit 9204e9a,
       schematic).
   * - C15
     - serious
     - CAL's escape from a second state barely moves the ring, and CAL had no
       time-out.
     - One stable zero as a gating figure; the second restart ends in FAIL.
     - As C2: the kicks' one stable zero, and CAL's restart then FAIL
       (``second_state``, ``logic_cal_restart_forever`` caught).
   * - C16
     - serious
     - The CPU budget was a sum divided by 8, while the faults start only after
       every other check.
     - The budget is a schedule: spec check within about 70 minutes, faults on
       short rows, loop benches started first.
     - The README's schedule of the clean-clone run of commit 1620c80 (when each
       bench started and ended) and its wall time: the spec check took 51
       minutes and the faults 77 s after it. The one fault in ``signoff/drynx.toml`` reruns
       the ``logic`` bench, about one core-minute.
   * - C17
     - serious
     - The lock rule passed a slow creep through the bottleneck just outside an
       edge (0.07 degree a cycle with a spread of 1.54 degrees at -1.90%, tt).
     - A run is locked only when its phase converges, with a fitted drift under
       0.01 degree a cycle; each edge is the last offset shown locked, with its
       bracket.
     - ``benches/judge.py`` fits the drift of the judged phases, and its tests
       put a synthetic creep of 0.07 degree a cycle inside a 2 degree spread
       (not locked) and drifts of 0.009 and 0.011 degree a cycle on either side
       of the rule. The range bench prints each run's drift and each edge's
       bracket (``doc/failures/lock-bottleneck-creep.rst``).
   * - C18
     - moderate
     - The range bench read f0 2 to 5 ns after start-up, while the ring still
       slowed by about 190 ppm over the next 200 ns.
     - Read f0 on the settled ring, and state the settling the bench allows.
     - A 450 ns free run at tt showed the drift is the ring's cascode line
       relaxing from the start-up, not self-heating: with the npn13G2's thermal
       node off it drifted the same way. The range bench now holds the line at its
       operating point through the start-up and reads f0 from 30 to 60 ns,
       printing its drift over that window (``f0_drift_ppm``,
       ``doc/failures/range-cascode-start-up.rst``).

Review of the third transistor build
------------------------------------

The third build (one stable zero with a pulse of about 0.53 T, taps on s3 and s1,
the faster ring, lean benches, the logic's flow) was read against the waveforms of
a clean-clone run, short block runs, eight new mutants of the logic, a model check
by separate computations, an independent lock judge at three corners and a trial
of the sampler's calibration window at three corners.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - fatal for the ADC
     - At slow the ring held lock in the transistor run, but ph0 gave 15 edges in
       8 of 10 reference cycles: each side of the phase buffer switched on its
       own, and the pulse splits the steered side's half-cycle.
     - The phase buffer's first stage compares sNp with sNn; the kicks and range
       runs carry real phase buffers on s0 and count their edges.
     - In part. The ``loop`` bench's transistor run counts N edges on every
       phase in every reference cycle and is not locked without them; in the
       clean-clone run of commit bd0c5de it kept them at tt, slow and fast, in
       every one of its ten cycles (results in the README).
       ``benches/phbuf_injected.py`` runs the
       injected ring with real buffers on s0 and s2 at a chosen corner; it was run
       by hand on trial netlists of the buffer (its failure notes), not on the
       present one. The range runs' confirming reruns with two real buffers on s0
       are not built yet; they come with the range bench's bisection.
   * - D2
     - serious
     - A reversed pump on the ``xcp`` line of the top passed both loop runs.
     - The settling deck instantiates the top with only the ring's and
       dividers' definitions replaced; both runs check vc1's step against each
       decision.
     - As C11: ``benches/loop_settle.py`` builds its deck from the transistor
       deck and ``blocks/drynx.spice`` and drops only ``ring``, ``div2``,
       ``div34`` and ``phbuf`` from the cells (``spice.drop_subcircuits`` fails
       unless each is defined exactly once); each phase buffer keeps its own
       bias-line tails from ``blocks/phbuf.spice``, its output resting low.
       ``make reversed-pump``, result in the README.
   * - D3
     - serious
     - The edge-settling row is read where nothing settles slowly, and passes at
       0% for a curve of the wrong slope.
     - Compare where the model predicts 10 to 20 cycles, on a count or a decay
       rate that resolves 10%; otherwise the row stays open with its reason.
     - Not covered yet; it comes with the range bench's bisection.
   * - D4
     - serious
     - The range bench takes no bisection step.
     - At least three bisection steps inside each bracket.
     - Not covered yet; it comes with the range bench's bisection.
   * - D5
     - moderate
     - ``freq_err_ppm`` was read over the ten transistor cycles that hold the
       bench's own reference step.
     - Read it over 40 locked reference cycles without a step, and print the
       step's own phase change apart.
     - The ``loop`` bench's settling run goes on 40 reference cycles after its
       verdict and reads ``freq_err_ppm`` over them on the ring's eight phases
       (``held_freq_err_ppm``); the transistor run prints its own error over the
       step (``transistor_freq_err_ppm``) and the step's own phase change
       (``transistor_step_own_deg``).
   * - D6
     - moderate
     - Cold at low supply and hot at high supply are never simulated.
     - A recorded make target at those two corners.
     - Not covered yet (``corners_cold_hot`` in ``signoff/pending``).
   * - D7
     - serious
     - Two logic mutants passed: the BIAS wait cut to 0.29 us, and
       ``coarse_flag`` out of the reset list; a polarity change in LOCK was caught
       by one case only.
     - Check BIAS's length; hold both clocks low with rst_n asserted before their
       first edge; a second case for a polarity change in LOCK.
     - Every locking case checks BIAS's length, the ``reset`` case holds both
       clocks low for 5 ns first, and ``polarity_change_in_lock`` joins
       ``wrap_in_lock``. ``logic_bias_short`` and ``logic_coarse_flag_no_reset``
       are in ``tests/faults/`` and the bench fails both
       (``doc/failures/logic-reset-before-first-edge.rst``).
   * - D8
     - moderate
     - The model's lock time left out each count's restart, and its jitter and
       supply transfer took the phase at the pulse.
     - Lock time from the RTL's counts with the handshake; noise and supply
       transfer on the edges between pulses; the refbuf and buffers in the
       supply path.
     - In part. ``model/startup.py`` takes the RTL's counts (6 reference cycles
       of handshake a count, ACQ's 2 us, CAL from ``model/calibration.py``),
       ``tests/test_logic_calibration.py`` runs the same decision maps through
       the RTL and the model, and the model bench prints the lock time and the
       lock time with one CAL restart at every corner. The noise and supply
       transfer on the ADC's edges are not built yet.
   * - D9
     - moderate
     - The ring's vdd sensitivity is 0.89 of its vctl gain, because the V-to-I
       compares vctl with vdd / 2.
     - A supply-independent reference from the bias cell.
     - Not covered yet; it comes with the V-to-I's new reference.
   * - D10
     - serious
     - CAL's plan failed at slow, and a code computed from the sampler bench and
       the refbuf deck lands 4 to 11 codes off the whole deck's.
     - CAL starts at code 0 and steps up by about T/8; every bench takes its code
       from its own deck's decisions.
     - In part. The logic's CAL and its cases (as C13); the ``loop`` bench finds
       its code by CAL's own search (``model/calibration.py``, one reading a
       code) in its settling deck at every corner, and ``make cal-check`` runs the
       same search in the whole transistor deck at tt (result in the README).
       At slow the transistor run's decisions put the whole deck's turn more
       than 9.8 degrees from where the settling deck's code puts it, so the
       settling deck's code does not carry to the whole deck there
       (``doc/failures/loop-transistor-turn-slow.rst``); not covered at slow.
       At tt the check gives 62 against 64, and runs by hand show the settling
       deck near the whole deck's code only by two errors that cancel (the
       behavioural ring's frequency in CAL and its waveform at the sampler;
       ``doc/failures/loop-cal-code-gap.rst``): the behavioural ring is not
       yet fitted to the whole deck. At slow the check's module, run by hand on
       the tree of commit d505190 (schematic), gives 61 against 65.
       The 1.8 GHz decks' step cap comes with the 1.8 GHz loop bench.
   * - D11
     - serious
     - Past the curve's wrap the tracking loop has a second rest with inverted
       polarity, which the logic would accept. The other state does not start at
       the curve's wrap but on the branch itself, once the ring's phase just
       before the pulse has moved about a quarter of a ring period from the zero:
       the polarity latch reads s1, 90 degrees from the timing latch's s3.
     - In TRACK and LOCK a polarity reading of the other state is loss of lock;
       the range bench prints the pull range.
     - In part. ``logic`` cases ``wrap_in_track`` and ``wrap_in_lock`` (mutants
       ``logic_other_state_taken`` and ``logic_lock_polarity_ignored`` caught).
       The range bench's pull range is not built yet.
   * - D12
     - serious
     - The range bench's edges are a threshold and a fold, not the ring's edges,
       and no run beyond an edge beats.
     - Count the ring's 1:1 lock on s2 with real buffers on s0, bisected; bisect
       the N - 1 and N + 1 edges for the method gap.
     - Not covered yet; it comes with the range bench's bisection.

Review of the plan as revised by rows D1 to D12
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - serious
     - The map predicts the minus edge at the fold, while the ring's 1:1 lock
       runs further, so the bracket locks at both ends.
     - The map on the whole folded curve; the bracket stepped outwards until it
       closes; gaps printed with their reason.
     - Not covered yet; it comes with the range bench's bisection.
   * - E2
     - serious
     - Two real buffers in every range run and three bisection steps an edge
       double the range bench.
     - Bisect without the buffers, then rerun each edge's last locked rung with
       them.
     - Not covered yet; it comes with the range bench's bisection.
   * - E3
     - serious
     - A settled free run, a dly search on the whole deck and 40 locked cycles
       would take the loop bench past the spec check's 70 minutes.
     - CAL's search in the settling deck, shown once at tt against the whole
       deck; 40 locked cycles after the verdict.
     - The ``loop`` bench as D5 and D10, with the transistor run started at the
       verdict beside the 40 locked cycles. Its CPU at each corner is in the
       README's table; it is over its budget (``ci_time`` in
       ``signoff/pending``).
   * - E4
     - serious
     - A supply-independent level from the bias cell as it stands is PTAT.
     - A temperature-flat level on its own port.
     - Not covered yet, as D9.
   * - E5
     - moderate
     - The lock-time budget still said 16.1 us; the RTL's counts give 18.1 us.
     - Budget from the RTL's counts; 8 decisions on a coarse step and 32 in the
       bisection.
     - ``model/startup.py`` with the RTL's counts and CAL's longest search over
       the whole trim; the model bench prints ``model.lock_time_us`` and the lock
       time with one restart at every corner (results in the README).

Review of the fourth transistor build
-------------------------------------

The fourth build was read and measured at commit e3f2425: its clean-clone run, replays of
the recorded ring waveforms into the phase buffers, ten hidden mutants of the logic against
its bench, a CPU profile of that run and whole-deck runs at slow. The loop is now proved by
one whole-transistor session a corner (``benches/loop_session.py``).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The phase buffers follow s0's common-mode step at the pulse: adjacent phases
       up to 16 ps apart in the loop, and a 150 mV common-mode pulse moves the edges
       by -10 to +19 ps.
     - Both sides combined in a differential stage before any threshold; delay well
       under half a period at slow.
     - Open. The buffer bench's common-mode pulse case (``benches.phbuf``, ``cm_2g4``, at most 1 ps) fails at every corner with the present buffer (+18.60, +22.70, +16.96 ps), and ``benches.phbuf_injected --eight`` reads -8.89, +9.73 and -4.43 ps of spacing with the ring's own injected-stage crossing 6 ps off T/8 at tt and slow. The loop session prints ``spacing_err_ps`` and ``duty_pct`` at every corner (``phase_spacing_corners`` in ``signoff/pending``). Two designs were tried and not kept: a converter coupled to the followers (``doc/failures/phbuf-follower-coupled-converter.rst``), and two CML stages on the ring nodes ahead of the CMOS stages, which cut the common-mode case to 1.26, 2.47 and 0.87 ps at tt, slow and fast and the slow delay to 302 ps but slowed the ring by 2.1 to 3.1%, while the emitter degeneration that gave the load back failed the eight-phase check (``doc/failures/phbuf-degenerated-input-pair.rst``).
   * - F2
     - serious
     - The transistor run is not started in lock and at slow cannot show the
       sampler's turn; the judge reads against the kicks' zero.
     - One whole-transistor session a corner: free run, CAL and the rest search in
       the whole deck, TRACK from 120 ppm off with a reference step.
     - ``loop`` bench at tt, slow and fast: locked at every corner, at fast once the hold came from two probes of the whole deck, the rest search read each step in its fourth cycle and the sampler's memory was cut to 0.33 ps (``doc/failures/loop-session-probe-gain.rst``, ``doc/failures/loop-session-rest-dwell.rst``, ``doc/failures/sampler-held-slave-memory.rst``); ``loop_1g8`` is not built yet.
   * - F3
     - moderate
     - ``freq_err_ppm`` was read on the behavioural ring with the phases resting low.
     - Read on ph0 to ph7 over the last 40 cycles of the session.
     - ``loop`` bench, ``loop_analysis.analyse``; tested in
       ``tests/test_loop_analysis.py``.
   * - F4
     - moderate
     - The ten-cycle verdict's count passes a free ring within 3000 ppm and its sign
       check rests on one cycle.
     - Lock judged on the phase at the pulse on s2, and the sign by TRACK's own
       settling: one way until vc1 crosses the rest, both after, vc1 with them.
     - ``loop`` bench; ``tests/test_loop_analysis.py`` (reversed pump, late turn,
       drift, lost edge, the step's sign).
   * - F5
     - serious
     - The buffers were enabled in TRACK and LOCK only, and enabling them moves the
       ring by 590 to 800 ppm.
     - Buffers on from BAND.
     - ``logic`` bench (buf_en from BAND's first clk75 cycle through lock, and through
       LOL); the ``loop`` session runs with the buffers on throughout.
   * - F6
     - serious
     - The pulses leave the ring 850, 740 and 200 ppm fast between pulses, so at the
       rest each pulse takes back about 6 degrees.
     - Kicks read a reference cycle after the pulse; the after-effect printed and
       cut to 200 ppm.
     - The kicks read each shift a reference period after its pulse (``kicks.cycle_shifts``, tested in ``tests/test_kicks_cycle.py``), and the kicks and range benches print ``kicks_after_effect_ppm`` from a lock train. The three nodes found and cut (the refbuf's resets on inj_n, the shared unit line, the sampler's bias line) are in ``doc/failures/ring-pulse-after-effect.rst``. The loop session prints ``after_effect_ppm`` against a free run read at its end at the lock's vctl, since the early free run was not the ring's at the rest: +47.95 ppm at tt, -334.70 ppm at fast (``after_effect`` in ``signoff/pending``).
   * - F7
     - serious
     - Eight of ten hidden mutants of the logic passed its bench.
     - Cases after a re-enable and a retry, writes in TRACK, register reads in CAL,
       split readings, the band tolerance, either polarity slot.
     - ``logic`` bench, 35 cases; ten mutants written from the row each fail it
       (``doc/failures/logic-bench-escapes.rst``), two kept in ``tests/faults/``
       and run by ``tests/test_logic_faults.py``.
   * - F8
     - serious
     - With every part built the sign-off would take about 169 minutes.
     - One session a corner and mode with the spur and the corner phase rows in it,
       the range bracketed from the map, lean mismatch samples.
     - The ``loop`` session replaces the settling and transistor runs: 2888, 4166 and 3932 s of CPU at tt, slow and fast in the clean-clone run of commit d7d256b, which took 69.4 minutes, where at slow it passed its 60 core-minutes by the spur segment's 200 points a ring cycle; 2142, 3182 and 3050 s in the clean-clone run of commit 089f94c on the same benches, which took 53.3 minutes (every bench's CPU and schedule in the README). The range bracketing, the phases bench and the 1.8 GHz session of the fix are not built yet.
   * - F9
     - moderate
     - The range bench takes no bisection step.
     - Bracket from the map's prediction to 3% of the edge.
     - Not covered yet; it comes with the range bench's bisection.
   * - F10
     - moderate
     - ``edge_settle_err_pct`` passes on counts of 2 against 2.
     - As D3.
     - Not covered yet; it comes with the range bench's settling near the edge.
   * - F11
     - minor
     - The README labelled the settling run's end error against N f_ref.
     - Retired with the settling deck; every ppm figure names its reference.
     - README.

Review of the plan as revised by rows F1 to F11
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - TRACK started 120 ppm from CAL's vctl can lie 380 ppm from its rest and read
       one way for all 44 cycles, as a reversed loop does; the step's overshoot reads
       the other way.
     - A rest search after CAL, TRACK 120 ppm beyond the rest, the one-way rule from
       the fourth cycle after the step.
     - ``loop`` bench: the rest search, TRACK 120 ppm below the rest, the step's first cycle read for its sign and the one-way rule from the fourth cycle (``benches/loop_analysis.py``, ``tests/test_loop_analysis.py``); ``make reversed-pump`` calls the reversed loop unlocked (README). The search reads a step in the fourth cycle after it, since the ring follows vctl slowly (``doc/failures/loop-session-rest-dwell.rst``); at fast the decisions still turned 19 cycles after vc1 crossed the search's rest.
   * - P2
     - serious
     - With the after-effect in c(phi) the lock stays where it was and the spur
       budget's sum passes -35 dBc.
     - The after-effect at most 200 ppm at every corner.
     - As F6. The spur is read at slow in the locked session on the schematic (``loop.spur_dbc``); on the extracted ring it is not (``spur`` in ``signoff/pending``).
   * - P3
     - serious
     - In row order the ninth long chain starts near 39 minutes and the run ends at
       114 to 123 minutes.
     - Sign-off with one run more than there are cores; the whole deck's cost a ns
       cut by profiling.
     - ``make check`` runs ``signoff run -j`` with the cores plus one. The clean-clone run of commit d7d256b took 69.4 minutes, the loop session at slow ending it at 4166 s of CPU; that of commit 089f94c took 53.3 minutes, the loop at slow ending at 52.6 minutes with 3182 s. The profile of the whole deck by block and the cause of the extra iterations at fast are in the README.
   * - P4
     - moderate
     - The loop's budget at fast left room for two kicks, and the step comparison
       needs c(phi) along the step's path.
     - A local scan of eight phases from the zero to 25 degrees past it, used only
       while the session's lock phase lies within a degree of its zero.
     - ``loop`` bench (``benches/loop_step.py``), tested in
       ``tests/test_loop_step.py``. The model lies 5.02% and 2.91% from the
       session at tt and slow, with the lock phase 0.74 and 0.95 degree from the
       scan's zero; at fast the lock sits about 5 degrees below the zero and the
       scan does not reach it, so no figure is printed (``model_agreement`` in
       ``signoff/pending``).
   * - P5
     - moderate
     - A phases sample takes about 104 s, not 70.
     - Re-costed at 52 core-minutes.
     - Not covered yet; it comes with the phases bench.
   * - P6
     - minor
     - 50 points a ring cycle at 1.8 GHz is 11.1 ps, where div2 stops.
     - The 8.33 ps cap kept for the 1.8 GHz decks.
     - ``loop_session.TSTEP`` is 8.33 ps in both modes; ``loop_1g8`` is not built.
