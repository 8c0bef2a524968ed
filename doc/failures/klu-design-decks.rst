KLU in the design decks
=======================

KLU goes into every transient deck whose operating point converges with it and
whose figures stay within their resolution. We ran each design deck that has a
transient at tt, once as it was and once with ``klu`` on its options line, as the
project runs it: through ``benches.bias``, ``benches.div2``, ``benches.phbuf`` and
``benches.sampler`` where a driver exists, and through ``python -m benches.spice
benches/DECK.sp --corner tt`` otherwise. All figures come from the schematics. The
decks ``cp.sp``, ``lpf.sp``, ``phbuf_cin.sp`` and ``ring_gate.sp`` have no transient
and were left as they are. Two decks keep the default solver.

div2
----

The operating point fails under KLU. With either solver the direct iteration makes
VBIC's temperature limiting receive NaN. The default solver then completes dynamic
gmin stepping, while KLU fails dynamic gmin stepping, true gmin stepping and source
stepping on "singular matrix" warnings (at ``xdiv1.xlmaster.data``, the ring
stand-in's tail, ``s2p``, a follower's base and a tap follower's emitter), and the
transient's own operating point then stops with "timestep too small". The driver
stops at its first point, 1.2 GHz. Single runs at 2.4 and 3.6 GHz failed the same
way, which we expected because the sources have the same values at time zero. A
trial with ``klu noopiter`` at 1.2 GHz failed too.

sampler
-------

All runs complete and every decision figure agrees, the flips, sampling instants,
source lead and metastability figures included. The pulse figures of the state1
sweep do not. Its first late pulse after trk_en rises starts 2.1 ps later under
KLU, which moves ``pulse_start_state1_ns`` from 1.29813 to 1.30025 ns and
``pulse_width_spread_state1_ps`` from 5.23 to 7.35 ps. Both runs have the same time
axis, so the move is not a crossing read at a different sample.

The operating point itself differs. In eight of the bench's seventeen runs (state0,
state1 and six of the twelve metastability runs), the polarity latch's output
``b`` starts at a different level under the two solvers, either at the other rail
or at one of two low levels 16 nV apart. In seven of those eight, early and late
differ by 31 to 56 mV around the first pulse after trk_en (by 0.13 mV in state0),
and in the other nine runs they agree within 0.4 uV. We read this as the latches'
starting state being set by round-off, with either solver, and the first pulse
carrying it into the pulse figures. The deck keeps the default solver so that those
figures stay as recorded.

cp_step
-------

KLU is in, and it costs time here. The step figures are unchanged, and the
acquisition charges moved by 3.4e-4 of their value at most (``q_mismatch_pct`` from
7.009 to 7.061%). The same deck with its maximum step at 45 ps instead of 50 ps
moves those charges by 3.6% without KLU (see "Acquisition charge of the cp_step
bench against its step"), so the KLU change is well inside their resolution. A copy
of each deck with ``rusage all`` shows the cost. At the same 7614 time points, KLU
took 22770 transient iterations against 17987, and 125.9 s of analysis against
106.4 s.

Runs
----

CPU is the user time of ngspice and Python, in seconds: for a driver, the sum of the
``cpu_s`` figures of the deck's runs, otherwise the time of the whole command. Most
decks ran twice each way, and the two runs' figures were the same. Run-to-run
spread under the machine's load is up to 40% (``cp_pulse`` without KLU took 214 and
128 s), which is larger than any difference that KLU makes, except in ``cp_step``,
whose iteration count shows it. The copies with ``rusage all`` (``cp_preset``,
``cp_step``, ``div34``, ``div34_start``, ``sampler_ramp``) spend 78 to 92% of their
analysis time loading the devices and 4 to 10% factoring and solving the matrix, so
a faster solver has little to gain in decks this small. A figure change is the largest change of any printed figure. "None"
means every printed figure is the same.

.. list-table::
   :header-rows: 1

   * - deck
     - runs a pass
     - CPU without KLU
     - CPU with KLU
     - largest figure change
     - KLU
   * - bias.sp
     - 4 (enable, three temperatures)
     - 9.1, 11.5
     - 8.9, 13.5
     - ``power_off_uw`` 6.06382e-4 to 6.06380e-4
     - added
   * - bias_ramp.sp
     - 2
     - 4.3, 4.9
     - 3.0, 3.5
     - none
     - added
   * - cp_preset.sp
     - 1
     - 20.1, 11.4
     - 19.1, 11.6
     - none
     - added
   * - cp_pulse.sp
     - 1
     - 214.1, 127.9
     - 209.5, 115.6
     - none
     - added
   * - cp_step.sp
     - 1
     - 162.5, 163.5
     - 201.3, 145.3
     - ``q_mismatch_pct`` 7.009 to 7.061
     - added
   * - div2.sp
     - 5 points
     - 25.4
     - 1.9, stopped at the first point
     - operating point fails
     - not added
   * - div2_ramp.sp
     - 1
     - 7.3, 4.3
     - 7.2, 4.1
     - ``vbe_clocked_min`` at time zero, 4.8e-61 V to 0
     - added
   * - div34.sp
     - 1
     - 21.2, 15.4
     - 21.5, 15.3
     - none
     - added
   * - div34_start.sp
     - 1
     - 10.4, 9.6
     - 18.0, 10.5
     - none
     - added
   * - phbuf.sp
     - 3 (ring at 2.4 and 1.8 GHz, divider)
     - 37.0, 38.2
     - 39.5, 44.2
     - none
     - added
   * - phbuf_ramp.sp
     - 2
     - 8.7, 7.9
     - 8.4, 8.8
     - none
     - added
   * - sampler.sp
     - 17
     - 595.6
     - 565.5
     - ``pulse_width_spread_state1_ps`` 5.23 to 7.35
     - not added
   * - sampler_ramp.sp
     - 1
     - 51.0, 47.1
     - 63.8, 44.1
     - none
     - added
   * - loop_behavioural.sp
     - 1
     - 11.7, 10.7
     - 11.0, 11.3
     - ``free_err_ppm`` -49.98893 to -49.98895
     - added
