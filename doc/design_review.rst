Design review
=============

The plan was reviewed once, before any design work, by reviewers who had no part
in it and were given only the specification and the plan. Each finding below came
with a failing case worked through by hand, and the plan was fixed before the first
block was drawn. The last column names the test or run that covers the fix, or the
part that will cover it where none does yet.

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
     - ``loop`` bench, run twice with the preset phase half a ring period apart
       (0.3 and 0.8 ring cycles); the sampler testbench (``benches/sampler.sp``)
       in both states; the kicks part of the ``blocks`` bench prints both stable
       zeros (tt, 75 ps: 79.2 degrees, beta 0.97, and 352.5 degrees, beta 0.04).
       At tt both loop runs lock and end at the same lock phase, in the strong
       state (``make lock-plot``, schematic); a run started at 1.8 degrees, near
       the weak zero, also ends there, so at tt the loop holds one lock state
       (``doc/failures/ring-lock-states.rst``). In ``signoff run`` the slow
       run from 0.3 ring cycles does not lock within its 46 reference cycles
       and the one from 0.8 does; the fast loop ran past its time-out.
   * - R2
     - fatal
     - With the response periodic in T/2, a pulse T/2 wide has no locking force,
       and a 25 to 30% spread of a CMOS pulse width near it flips the sign between
       corners.
     - Pulse width between T/8 and T/4 at every corner, pw per mode from a width
       sweep, samp_clk taken from the inj_p net.
     - Width sweep of the kicks in the ``blocks`` bench at every corner; the refbuf
       testbench (``benches/refbuf.sp``) prints the width of each pw code.
   * - R3
     - fatal
     - A pulse that only adds tail current cannot make s0 switch before its input,
       so it gives at most one stage delay (45 degrees) of advance, against the
       57.6 degrees that 1% at N = 16 needs.
     - The pulsed pair steers all of s0's tail current away from both loads for
       the pulse; at least 70 degrees of advance and of retard at the slow corner.
     - Kicks in the ``blocks`` bench at typical and slow (c_max and c_min); the
       lock_range rows. Slow, 75 ps: +77.3 and -101.5 degrees, so the 70 degree
       bar holds; tt, 75 ps: +55.6 and -114.0 degrees (schematic, ``blocks``
       bench). The 20 kicks sample c(phi) coarsely, and the bisected locking
       range at tt lies well beyond what c_max alone gives.
   * - R4
     - fatal as written
     - A V-to-I whose current rises with vctl, fed to the cross-coupled pair, slows
       the ring (K_ring < 0) while the pumps assume K_ring > 0; acquisition slews
       vctl to a rail and fails.
     - The V-to-I steers a fixed stage current from the cross-coupled pair to the
       switching pair as vctl rises, at constant swing.
     - Tuning in the ``blocks`` bench prints the sign of K_ring in every band and
       the bench fails at a corner where one is not positive: 32 of 32 bands
       rise at tt, slow and fast (schematic, ``signoff run``).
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
     - Not covered yet: the ``logic`` bench cases (dead injection, second lock
       state, every decision counted).
   * - R7
     - serious
     - If the reference stops, the logic freezes with lock = 1 while the ring
       drifts.
     - A div_clk watchdog clears lock and returns the state machine to BAND.
     - Not covered yet: the ``logic`` bench case of a reference that stops and
       returns.
   * - R8
     - serious
     - With the ring off or vcc ramping, an off band switch's floating bottom plate
       rises to 2.1 to 2.3 V across a 1.5 V device, an uncascoded lv V-to-I drain
       reaches 2 V, and an npn13G2 tail passes its 1.6 V Vce limit.
     - A 100 kohm rppd bleeder on each bottom plate, every lv device that can reach
       a 2.5 V node cascoded or hv, no npn13G2 beyond 1.6 V in any state.
     - The vcc ramp with the bias off in the ``blocks`` bench; every bench runs with
       the kit's safe-operating-area checks on and fails on any "has exceeded" or
       "Warning from checkvalid" line. With enable low the ramp keeps every lv
       device at or under vdd and every npn13G2 under 0.57 V Vce at tt
       (schematic, ``blocks`` bench); running, some lv devices exceed the
       domain (pending).
   * - R9
     - serious
     - The band plan assumed a 20% spread, but rppd and cap_cmim alone move the
       ring by +24.7% at fast and -19% at slow, leaving 1.3% and 2.3% of margin
       against 3%.
     - Bands cover 1.33 to 3.2 GHz at typical in five bits, fine span at least
       12.8%, the divider toggles to 4.0 GHz.
     - band_margin rows from the ``blocks`` bench at every corner (schematic).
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
     - Not covered yet: model tests at beta = 0.5, 1.0 and 1.5.
   * - R12
     - minor
     - A five-step binary search never counts its final neighbours.
     - Count the final candidate and its neighbours; the closest wins.
     - Not covered yet: ``logic`` bench case with the target at a band edge.
   * - R13
     - minor
     - Recomputed power is 36 to 39 mW against the plan's 32.5 mW.
     - Budget rebalanced to 35.5 mW with 4.5 mW of reserve.
     - power row at typical, ``loop`` bench: 33.58 mW locked, both supplies
       (``make lock-plot``, schematic).
   * - R14
     - minor
     - At 9 ppm a tracking step, the hand-over from ACQ takes 5.8 us and lock time
       approaches 20 us.
     - Tracking starts with larger steps until its first sign change.
     - Not covered yet: lock_time row of the model.
   * - R15
     - minor
     - At 3 us per device per time point, the blocks bench takes about 30 minutes a
       corner.
     - The bench's minutes are set, bisection is trimmed first, and the first loop
       measures its own time.
     - CPU time of the ``loop`` and ``blocks`` benches, measured by each run and
       recorded in the README: the loop at tt takes 64 minutes of CPU a state,
       so the specification's two-run scheme is the next step.

Second review
-------------

A second reading of the plan and the specification, with nothing simulated by the
reviewers, found five more cases. Each entry says whether the case holds for the
design as built and what covers it. S1 was checked against the block benches; S3
was checked by working the tracking rate through the loop bench's run length; S2,
S4 and S5 concern parts that are not built yet, whose rule is written into their
row of ``signoff/pending``.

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
       pulse, while the correction's stable zero lies inside the pulse. Tracking
       then parks the ring's edge away from the zero, and every pulse corrects a
       standing error: a spur and a free-running offset far above the 2 ps budget.
       Holds: the sampler testbench decides 27.6 ps after samp_clk, which comes
       47 ps after inj_p at tt, so the decision instant lies about 23 ps from the
       stable zero of the kicks (schematic, ``blocks`` bench and sampler testbench
       at tt).
     - A trimmable delay between the pulse and samp_clk, half a pulse width at
       every corner in steps under 2 ps, set from the extracted ring's correction
       curve.
     - Still open: the ``sampler_alignment`` row of ``signoff/pending``; the delay
       and its trim are not built.
   * - S2
     - serious
     - A spur run started centred can end before tracking reaches its resting
       point, so a skewed sampler reads near -40 dBc where the settled spur is
       -32 dBc.
     - The spur run starts at the vctl where the sampler's decisions alternate,
       found with the same deck, and measures only after decisions of both signs;
       otherwise the run fails.
     - Not built yet: the ``spur`` bench; its row in ``signoff/pending`` carries
       the rule.
   * - S3
     - serious
     - The lock rows pass with tracking reversed or dead: tracking moves the
       free-running frequency about 10 ppm a reference cycle, so in the loop run
       it moves by well under the locking range and injection holds lock either
       way. Holds for the loop bench as built: its 46 reference cycles move vctl
       by about 1 mV at tt (0.6127 to 0.6120 V; schematic, ``python -m
       benches.loop --corner tt --band 7 --vctl 0.6127 --shift 0.04``), and its
       locked figure reads injection lock only.
     - Start vctl off centre on each side in turn, and set locked only when the
       free-running error shrinks and the decisions then change sign. This needs
       hundreds of reference cycles, so it belongs in the settling run of the
       specification's two-run scheme.
     - Still open: the ``tracking_direction`` row of ``signoff/pending``; the
       behavioural loop deck (``benches/loop_behavioural.sp``) shows the right
       direction from both sides on behavioural blocks only.
   * - S4
     - serious
     - A frequency step that injection holds (0.3%) needs about 300 tracking
       decisions of one sign to remove, but 32 same-sign decisions declare loss of
       lock, turn injection off and search the bands.
     - The same-sign limit is longer than tracking needs to cross the locking
       range at its smallest step, and a logic case steps the free-running
       frequency inside that range.
     - Not built yet: the logic; its row in ``signoff/pending`` carries the rule.
   * - S5
     - serious
     - One sampler output, early, is both the pump's 1 ns pulse and the logic's
       held level, so one side is built wrong. Holds in part: the sampler as built
       gives early and late as pulses of 1.03 ns at tt (sampler testbench) for the
       pump and polarity
       as a level; the logic is not built.
     - Separate ports: pulsed early and late for the pump, and a held decision
       for the logic, captured at a named ref_clk edge.
     - Not built yet: the held decision output comes with the logic; its row in
       ``signoff/pending`` carries the rule.
