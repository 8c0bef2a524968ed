# Drynx

Drynx is an injection-locked ring clock multiplier on IHP SG13G2 for the 2.4 GS/s
six-bit time-interleaved ADC of a wireline receiver. A 150 MHz reference is turned
into a short pulse once per cycle and steers the tail current of the first stage of
a four-stage npn13G2 CML ring. The ring gives eight CMOS phases 45 degrees apart at
2.4 GHz (N = 16) or 1.8 GHz (N = 12). A bipolar sampler, clocked by the injection
pulse, reads which side of the injection instant the ring's edge falls on and,
through one charge pump, trims the ring's free-running frequency towards the middle
of its locking range. A counted band search and a PFD bring the ring there first,
under the control logic `rtl/drynx_ctrl.sv`.

```
 ref 150 MHz
   |
 [refbuf]--inj_p/inj_n------------------------------+
   |  |  \--samp_clk (dly trim, ahead of the pulse)   |
   |  |                      v                       v
   |  |                 [sampler]<--s3, s1--[ring]==s0..s3==[phbuf] x 8 ==> ph0..ph7
   |  |                      | early/late    ^  ^           \
   |  | ref_clk              v               |  | band       +--s2--[div2]-[div2]-[phbuf]-[div34]
   |  +------->[pfd]--up/dn->[cp]---vctl-----+  |                                       |
   |              ^            |  \-[lpf]       |                                  div_clk
   |              +------------|----------------|---------------------------------------+
   +--clk75, ref_clk--> [drynx_ctrl] -----------+  band, sel34, pfd_en, trk_en, inj_en, preset, pw, dly
 [bias]: ibias_ring, ibias_div, ibias_buf, ibias_smp, icp_ref, vmid      vcc 2.5 V, vdd 1.2 V
```

The IP is a first-cut transistor design on the schematic with estimated wire loads.
None of it is drawn yet, so no figure below comes from an extracted layout. The model
(`model/`, NumPy and SciPy) takes its parameters from block runs at the same corner, and
its figures are model estimates. Only `signoff run` ending in SIGNOFF PASS signs the IP
off; today it ends in SIGNOFF OPEN, with every open row in `signoff/pending`.

## Results

Every figure comes from the clean-clone run of `.ci/run` on commit d7d256b (`signoff run
signoff/drynx.toml`, each bench at tt, slow and fast), on the schematic unless it says
model. The clean-clone run of commit 089f94c, on the same circuits, benches and model, printed
the same figures in the three results tables (its values file and each bench's log, read by
corner). A figure in brackets was read in a loop session but takes no row. Each phase output
is loaded with 50 fF (30 fF of ADC clock input and 20 fF of wire), the load the phase
buffers are sized for; power, duty and spacing hold for that load.

| row of the specification | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| whole transistor loop locked at 2.4 GHz | 1 | 1 | 1 | 1 | `loop` |
| output frequency error over the last 40 cycles | 200 ppm | 2.07 ppm | 1.37 ppm | 8.32 ppm | `loop` |
| power, both supplies, eight buffers on (the row is tt's) | 40 mW | 37.25 mW | 36.22 mW | 39.23 mW | `loop` |
| worst adjacent phase spacing against T/8 | 5 ps | 9.51 ps | 11.05 ps | 5.34 ps | `loop` |
| duty cycle of the eight phases | 50 +-3% | 49.97 to 50.02% | 52.74 to 52.84% | 49.48 to 49.51% | `loop` |
| model against transistors on a 20 degree reference step | 20% | 5.02% | 2.91% | | `loop`, schematic and model |
| reference spur (on the schematic, not the extracted ring) | -35 dBc, stretch -40 | | -40.70 dBc | | `loop` |
| 1:1 locking range of the injected ring above and below 2.4 GHz | 1% | +1.397%, -2.652% | +1.202%, -2.652% | +1.079%, -2.652% | `range` |
| settling at 90% of the nearer edge, bench against model | 20% | 0.0% (2 and 2 cycles) | 0.0% (2 and 2) | 0.0% (2 and 2) | `range`, schematic and model |
| band for 2.4 GHz and its margin | 3% | 11, 9.40% | 4, 7.14% | 19, 10.16% | `band` |
| band for 1.8 GHz and its margin | 3% | 21, 10.06% | 13, 10.69% | 31, 9.81% | `band` |
| lock time, cold start to LOCK, CAL included | 20 us | 16.160 us | 16.160 us | 16.160 us | `model`, model |
| supply-induced jitter, 20 mV at 1 MHz | stretch 2 ps | 30.063 ps | 20.478 ps | 18.013 ps | `model`, model |
| logic bench: failed checks, impossible calibration flagged, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 (35 cases) | | | `logic`, Icarus on the model's plant |
| logic through the stock OpenROAD flow: setup and hold slack, slow and fast Liberty, 5% derate; route and antenna violations | 0 ns; 0 | slow 0.491 and 0.260 ns, fast 1.399 and 0.110 ns; 0 and 0 | | | `flow`, OpenROAD |

On the minus side the sampler's polarity latch reads the other state well before the 1:1
lock's edge, and the logic takes that for loss of lock, so the loop holds lock over a
narrower span there. That span is not measured yet.

Not printed yet: the 1.8 GHz lock (`loop_1g8` is not built), the locking range by the beat
extremes, the integrated random jitter (the model estimates the ring's own devices only,
0.929, 1.485 and 0.782 ps at tt, slow and fast), the phases over the mismatch run (the
`phases` bench is not built), and the model's step comparison at fast, where the session's
lock lies about 5 degrees below the local scan's zero and the scan does not reach it.

The loop session's own figures, from the same run:

| figure | tt | slow | fast |
|---|---|---|---|
| first probe at the preset vctl; second probe; the whole deck's gain, against the ring deck's | -689.3; +91.5 ppm; 937.0 against 847.7 MHz/V | -5850.8; +106.9 ppm; 737.7 against 724.4 MHz/V | +2152.7; -112.6 ppm; 868.9 against 825.7 MHz/V |
| the session's free run at 18 to 28 ns at the probes' hold, against N f_ref | -141.6 ppm | -36.9 ppm | +105.5 ppm |
| CAL's code; the phase's spread over CAL's readings | 62; 1.92 deg | 63; 3.71 deg | 65; 3.65 deg |
| rest from the rest search, against CAL's vctl | -37.5 ppm | -187.5 ppm | -162.5 ppm |
| TRACK: late and early decisions; vc1 with them; cycles from vc1 crossing the rest to the turn | 25 and 19; 44 of 44; 3 | 28 and 20; 48 of 48; 7 | 31 and 13; 44 of 44; 19 |
| phase at the pulse over the last 20 cycles: spread; lock phase | 0.34 deg; 30.02 deg | 0.72 deg; 21.13 deg | 0.74 deg; 26.31 deg |
| the late free run at the lock's vctl, against N f_ref; the pulses' after-effect against it | -16.4 ppm; +47.95 ppm | -245.0 ppm; -13.18 ppm | -232.1 ppm; -334.70 ppm |
| the injection pulse's width at pw code 1 | 216.1 ps (0.52 T) | 213.7 ps (0.51 T) | 199.6 ps (0.48 T) |
| local kicks scan's zero (beta); the session's lock phase against it | 30.76 deg (1.007); -0.74 deg | 22.09 deg (0.962); -0.95 deg | not reached by the scan |

The session locks at every corner. At fast the pulses leave the ring 335 ppm slow of its
free run between them, so each pulse takes back about 3.3 degrees and the lock sits about 5
degrees below the kicks' zero, and the fast ring follows vctl so slowly that the rest
search's five readings place the rest well below the loop's own: the decisions turned 19
cycles after vc1 crossed it. The phase spacing misses its 5 ps at every corner: the buffers
follow s0's common-mode step at the pulse, and the ring's own injected-stage crossing lies
about 6 ps off T/8 at tt and slow (`doc/failures/phbuf-injected-stage-crossing.rst`).

`make reversed-pump` (`tests/reversed_pump.py`, run by hand at tt on the tree of commit 229034b, schematic) printed `reversed_pump_caught = 1`: with the pump's tracking inputs swapped the session was not locked, since vc1 stepped the decisions' way in 0 of 44 cycles, never reached the rest, and the decisions read late in all 44 cycles. Injection alone held the phase at the pulse within 1.06 degrees, which the judge does not take for the loop's lock.

Other figures of the same run:

| figure | tt | slow | fast | bench |
|---|---|---|---|---|
| K_ring at 2.4 GHz; least fine span of the bands the search can choose, 2.4 and 1.8 GHz | 847.7 MHz/V; 20.75%, 21.62% | 724.4 MHz/V; 17.64%, 21.67% | 825.7 MHz/V; 21.22%, 21.33% | `band` |
| ring swing at 2.4 and 1.8 GHz; ring power at 2.4 GHz | 0.418, 0.421 V; 16.595 mW | 0.413, 0.402 V; 14.660 mW | 0.416, 0.422 V; 18.757 mW | `band` |
| vcc ramp, enable low: worst lv device; worst npn13G2 Vce | 1.2000 V; 0.5611 V | 1.1400 V; 0.3931 V | 1.2600 V; 0.6715 V | `band` |
| kicks (refbuf replayed, read a reference cycle after each pulse): stable zeros; the timed zero (beta) | 1; 30.7 deg (0.993) | 1; 22.4 deg (0.939) | 1; 29.1 deg (0.748) | `range` |
| beta along the branch; its advance extreme; the map's edges | 0.96 to 1.33; +105.4 deg; +1.863%, -3.030% | 0.88 to 1.97; +108.7 deg; +1.923%, -3.030% | 0.62 to 1.42; +70.2 deg; +1.233%, -3.030% | `range` |
| s3's crossing shift per degree of phase error before the pulse | 0.960 | 1.021 | 0.965 | `range` |
| the pulses' after-effect in the ring deck's lock train | +20.0 ppm | +10.1 ppm | -34.1 ppm | `range` |
| locking range: first offset shown unlocked beyond each edge | +1.630%, -3.409% | +1.442%, -3.409% | +1.387%, -3.409% | `range` |
| the tracking step, model | 15.66 ppm | 12.64 ppm | 15.82 ppm | `model`, model |

## Getting started

On a fresh machine with the tools below, from the project root:

    make lock-plot

runs the main job: the loop session at tt, the whole transistor loop from a free run
through CAL and TRACK into lock, and draws its lock transient into `doc/loop_lock_tt.png`.
It takes about 36 minutes of one core (2142 s of CPU for the tt loop bench by hand on the
tree of commit 229034b; the plot is drawn from the tt session of the clean-clone run of
commit d7d256b, whose session is the same).

    make check

runs the tests and the sign-off of every configuration, then prints `signoff/pending`. This
is what `.ci/run` calls after it installs what the check uses; on 8 cores the clean-clone
run of commit 089f94c took 53.3 minutes.

Other make targets: `make reversed-pump` (the session at tt with the pump's tracking inputs
swapped), `make flow` (the logic through the stock OpenROAD flow), `make replay-check`,
`make tuning-plot` and `make behavioural` (the first behavioural loop deck). One bench at
one corner runs with `signoff sim signoff/drynx.toml band --corner slow`, or by hand from the
project root, for example `.venv/bin/python -m benches.loop --corner tt`.

![Lock transient of the tt session](doc/loop_lock_tt.png)

## How the loop is verified

The loop is proved by one session of the whole transistor deck at each corner: the top
level `blocks/drynx.spice` with every block as transistors, under `benches/loop.sp`, driven
through ngspice's pipe by `benches/loop_session.py`. The deck holds the logic's outputs on
1 kohm sources, and the driver moves them at the instants that the logic would, 5 ns after a
rising reference edge, where the held decision has settled and the trim node sits low.

1. Preset. The band search runs on the ring deck (`benches/band.py`) and gives the band,
   its vctl for N f_ref and the ring's gain K_ring. A probe run of the whole deck free-runs
   for 22 ns from the operating point (buffers on, reference running, injection off) and
   reads its frequency from 16 to 22 ns. A second probe sits at the first one's correction
   through K_ring (at least 2 mV from it), and the two give the whole deck's own gain and
   the hold. The session then starts from the operating point at that hold, reads its own
   free run from 18 to 28 ns and makes a second, small correction through the whole deck's
   gain, which the rest search and the after-effect also use. The bias lines that the
   ring's taps and buffers load settle for about 20 ns after the operating point, and the
   ring follows a step of vctl with a tail of some 20 ns, hence the probes
   (`doc/failures/loop-session-free-run-start.rst`, `doc/failures/loop-session-probe-gain.rst`).
2. CAL. Injection turns on with both pumps off and vctl and vc1 held through 1 ohm. After
   two pulses the logic's own search (`model/calibration.py`: coarse steps of 16 codes from
   code 0, then bisection and the final check) reads one decision a code, since a noiseless
   run decides the same way every time.
3. Rest search. The held vctl is bisected on the sampler's decision from +-400 ppm to 25 ppm
   of CAL's vctl, CAL's final check being the first reading. The ring follows each step
   slowly, so a step is read in the fourth cycle after it
   (`doc/failures/loop-session-rest-dwell.rst`). A search that reads one way to the edge of
   its span voids the session.
4. TRACK. vctl and vc1 are moved 120 ppm below the rest, towards the locking range's nearer
   edge (the plus edge, at the branch's advance extreme; the minus edge lies at the curve's
   wrap), and at the next reference edge the hold is released, tracking turns on and the
   reference steps 20 degrees earlier, which makes the ring lag by the step like the offset
   does. The step swaps two 50 ohm sources while both are low. TRACK runs 44 reference
   cycles.
5. At slow the session runs 4 more reference cycles with every time step at most 1/200 of
   a ring cycle, forced by a breakpoint grid, for the reference spur
   (`doc/failures/loop-spur-grid-first-period.rst`).
6. Late free run. Injection and tracking turn off with vctl and vc1 held where TRACK left
   them, and the free ring's frequency is read from 20 ns after the last pulse to 8
   reference cycles on, for the after-effect.

The session is locked (`benches/loop_analysis.py`) only when every one of these holds:

| rule | read on |
|---|---|
| the ring's phase at the pulse spreads by at most 2 degrees, with no growth, over the last 20 cycles | s0's phase from s2's crossings before each pulse, as the kicks read it |
| every TRACK cycle holds 16 cycles of s2 and 16 rising edges on each of ph0 to ph7 | s2 and the eight CMOS phases |
| the step's first cycle reads late, the step's sign | the sampler's trk_up and trk_dn pulses |
| from the fourth cycle after the step the decisions read late until vc1 crosses the rest, and both ways after it | decisions against vc1 at each pulse |
| vc1 steps the way of at least nine in ten decisions | vc1 over each reference cycle |
| the rest search bracketed a turn, the polarity latch read the timed state and the pulse is 0.43 to 0.63 T wide | the driver's record and inj_p |

The bench also prints how many cycles after that crossing the decisions turned
(`turn_after_crossing`): vctl lags vc1 by about seven cycles through R1 and C2, so a much
later turn says that the rest search put the rest away from the loop's own.

`freq_err_ppm` is the worst mean frequency of ph0 to ph7 over TRACK's last 40 cycles against
16 x 150 MHz. Power, the phase spacing (every rising and every falling edge of each phase to
the next phase's, against T/8, the injected stage's included) and the duty cycle of each
phase are read over the last 20. The after-effect is the ring's frequency between pulses
(from 1 ns after each pulse to 0.3 ns before the next) in those 20 cycles against the late
free run, moved to the same vctl through the whole deck's gain. The free run at 18 to 28 ns
is not the ring's at the loop's rest: at fast the whole deck's free ring ran 362 ppm slower
from 30 to 300 ns than there (`doc/failures/ring-pulse-after-effect.rst`). At slow,
`spur_dbc` is the worst phase's sideband at f_ref, from a line and tone fitted together to
its rising edges over the 4 spur cycles, read only when TRACK showed decisions of both signs
and no step of the segment passed 1/200 of a ring cycle. A session that is not locked prints
these figures under other names, so that no row takes them.

The model is set against the session on its reference step (`benches/loop_step.py`). Beside
the session, once CAL has ended, the ring deck with the refbuf's recorded output replayed
gives eight single kicks from 5 degrees above CAL's phase to 25 degrees below it, each read a
whole reference cycle after its pulse. The map on that local curve, with the model's own
tracking step through vc1, R1 and C2, starts from the session's phase before the step, and
`step_err_pct` is its worst departure from the session's phase over the ten cycles after the
step, as a share of the step. It is printed only while the session's lock phase lies within
a degree of the local curve's zero.

`make reversed-pump` runs the session at tt on a copy with the pump's tracking inputs
swapped (`tests/faults/loop_pump_reversed.patch`, a deliberate test bug), which must be
called unlocked for vc1 stepping against its decisions.

## Blocks

The ring has 357 ohm loads and 32 units of 50 uA a stage, its cascode bias comes
from a replica on one bias unit instead of a share of vcc, and its band bank is 1.6
times larger (`doc/failures/ring-slow-band-top.rst`). Band 0 spans 2.569 to 2.988
GHz at slow and 3.328 to 3.848 GHz at tt (band deck, commit 48b4e55, schematic),
above the 2.91 GHz that the extracted ring needs at slow. The injection steers 19 of
the 32 units of s0 (0.59) for about 0.53 of the ring period, and c(phi) has one
stable zero at every corner. Its branch runs from the advance extreme to the wrap at
-180 degrees, where the pulse resets the ring's phase, and the model folds c(phi)
into one cycle with the wrap kept as a jump (`doc/failures/ring-injection-strength.rst`).
The kicks bench at 1.8 GHz at tt (commit 9204e9a, schematic) gave one stable zero
at 17.7 degrees (beta 1.02) with pw code 2 (332 ps, 0.60 T). s0 still makes runts on
the branch beyond +70 degrees of advance, and beta passes 1.5 there at slow
(`ring_injection_branch` in `signoff/pending`); the range bench counts no lock while
s0 makes runts.

The injection pulse left the ring 544 to 569 ppm fast between pulses at tt and slow in the
ring deck and 590 ppm in the whole deck at tt. Three nodes carried it: the refbuf's lead and
trail resets reached inj_n through its output nand, s0's tail dip pulled the shared unit line,
and the sampler's clock kicked its bias line. The refbuf now takes each reset's charge back
through a small cancelling capacitor, s0's fixed units sit on their own filtered line, and
the sampler's tap followers on a filtered copy of ibias_smp
(`doc/failures/ring-pulse-after-effect.rst`). The kicks read each shift a reference period
after its pulse, where a locked ring takes its next one, so c(phi) holds what the pulse
leaves until then.

The phase buffers compare sNp with sNn in a DC-coupled npn13G2 pair on the input followers,
under a common drop; each side of the pair is coupled into its own self-biased CMOS
inverter, and a weakly cross-coupled pair of inverters combines them. The front end takes
the bias line directly, so enabling the buffers moves the ring by about 750 to 830 ppm at
tt in the whole deck (by hand on the tree of commit d505190, schematic), against 1.9% before
(tuning deck, blocks of commit 0401ec5, schematic; `doc/failures/phbuf-enable-moves-ring.rst`).
The buffer bench (`benches.phbuf`, the working tree on top of commit e3f2425, schematic, a
sine stand-in for the ring) gives a delay of 285, 349 and 227 ps and a duty cycle of 50.1, 52.0 and 49.9% at 2.4 GHz at tt, slow and fast, and
about 1.4 mW a buffer. Its common-mode case lowers the stand-in's common mode by 150 mV for 220
ps over a crossing and between crossings: the edges move by up to +18.6, +22.7 and +17.0 ps
against 1 ps, while the input's differential crossing moves by 0.3, 0.9 and 0.2 ps
(`doc/failures/phbuf-common-mode-pulse.rst`). A converter coupled to the followers was tried
and not kept (`doc/failures/phbuf-follower-coupled-converter.rst`). A second design put two
CML stages with npn-cascoded tails on the ring nodes ahead of the CMOS stages. It cut the
common-mode move to 1.26, 2.47 and 0.87 ps at tt, slow and fast and the slow delay to 302 ps,
but its input pair slowed the ring by 2.1 to 3.1%, more than the top band's margin at slow,
and the emitter degeneration that gave the load back broke the eight-phase check (-14.83 ps
at tt, an edge out of order at slow), so it was not kept either
(`doc/failures/phbuf-input-pair-ring-load.rst`, `doc/failures/phbuf-degenerated-input-pair.rst`,
`doc/failures/phbuf-single-ended-path-slow.rst`; buffer bench and eight-phase check, the
working tree on top of commit 823111a, schematic). `benches.phbuf_injected --eight` locks the
injected ring with all eight real buffers and reads the phases' spacing beside the ring's own;
with `--stand-ins` and `--eight --free` it prints the ring's free frequency with the ring
benches' stand-ins and with eight real buffers, which run +196, -3751 and +2193 ppm off the
stand-ins at tt, slow and fast (bands 11, 4 and 19).

The sampler's timing latch turns 98.95 ps after samp_clk after a late decision and 99.25 ps
after an early one at tt, 137.40 and 137.58 ps at slow, and 75.54 and 75.87 ps at fast, so
its hysteresis is 0.30, 0.18 and 0.33 ps, against 0.87 and 1.40 ps at tt and fast before
(sampler bench, the working tree on top of commit 823111a, schematic). While the master
resolved, the held slave's outputs moved by some 50 mV and pulled it towards the last
decision through the slave's input pair; a 2.1 fF capacitor from each slave input to the
other output now gives each master output the same capacitance to both
(`doc/failures/sampler-held-slave-memory.rst`). At slow the level shifter's mirror left its
hv pair in triode, so the decision reached the gates after the window opened; the mirror is
wider now and the decision is there 113 ps before it (`doc/failures/sampler-level-shift-slow.rst`).
The masters held in every checked cycle, the sign is right in both lock states, and the
sampler draws 2.83 mW at tt (2.44 mW from vcc, 0.39 mW from vdd).

## CPU time and schedule

User time of ngspice (and of the model), as each bench prints it in `cpu_s`, in the
clean-clone run of commit 089f94c on this project's 8-core machine, with sign-off starting one
run more than there are cores. The budget is the architecture's, in core-minutes a corner.
Times are minutes from the start of `.ci/run`, read from the bench folders' files (each
folder's command file for the start, its log for the end); the venv and the tests (863 passed
in 46.32 s) took the first 1.1 minutes.

| bench | budget | tt | slow | fast | tt, from and to | slow | fast |
|---|---|---|---|---|---|---|---|
| `loop` | 58 / 60 / 72 min | 2142 s | 3182 s | 3050 s | 1.1 to 35.3 | 1.1 to 52.6 | 1.1 to 49.8 |
| `range` | 45 / 45 / 55 min | 1444 s | 1713 s | 1714 s | 1.1 to 27.8 | 1.1 to 32.7 | 1.1 to 28.4 |
| `model` | 12 / 12 / 15 min | 449 s | 431 s | 611 s | 1.1 to 12.0 | 1.1 to 11.1 | 1.1 to 16.6 |
| `band` | 8 / 9 / 12 min | 268 s | 270 s | 377 s | 11.1 to 16.7 | 12.0 to 17.8 | 16.6 to 23.0 |
| `logic` | 2 min | 41 s | | | 16.7 to 17.4 | | |
| `flow` | 12 min | 323 s | | | 17.4 to 25.5 | | |
| fault | | | | | 52.6 to 53.3 | | |

The whole run took 53.3 minutes (3196 s), and every bench stayed inside its budget at every
corner; the loop at slow took 53.0 core-minutes against its 60. The loop bench runs its chain
on one core, with two kicks workers beside it after CAL. Each bench's CPU time was 22 to 34%
below that of the clean-clone run of commit d7d256b (4161 s in all, the loop at slow 4166 s),
on the same circuits and benches; the loop at tt took 2142 s, as it did by hand on the tree of
commit 229034b. The cause of the difference between the two runs was not traced. The slow
session's spur segment at 200 points a ring cycle is the longest part of the slow chain: by
hand it ran about 22 minutes.

A profile of the whole deck by block (short runs by hand on the blocks of commit e3f2425,
schematic, one thread) finds every device evaluated at every Newton iteration, so a block's
share of the run is its share of the device load: a psp103 MOSFET costs 3.4 to 3.7 us an
iteration, an npn13G2 1.9 us and an rppd 0.5 us. The nine phase buffers take 27% of the load,
the ring 15%, the sampler 14%, the charge pump 13%, the refbuf 12%, the PFD 9% and the
dividers 10%. The fast corner takes 6.1 Newton iterations a time point in the free run, CAL
and TRACK alike, against 4.2 at tt and 4.1 at slow, because the npn13G2 junctions move by more
than two thermal voltages in a larger share of the 8.33 ps steps at -40 C, first in the
ring's CML pairs, then in the buffers and div2; with every npn13G2 but the bias cell's warmed
to 27 C the fast deck takes tt's 4.14. No solver option within the plan removes them. The
PFD, the acquisition pump and the divider chain do no work in the session's states but are
kept, as the chip has them. Merging identical parallel devices of nominal runs cut the
transient by 9% in paired runs and is not done.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (with its
OSDI models), Python 3.11 with the packages of `requirements.txt` (cocotb among
them), Icarus Verilog for the logic bench, OpenROAD-flow-scripts under
`$FLOW_HOME` with Yosys (its `read_slang`), OpenROAD, KLayout, Tcl and GNU time
for the logic's flow, GNU make, and `signoff`, the sign-off command.
`signoff run signoff/drynx.toml` judges every row of the specification.
Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `blocks/` | one subcircuit a file, and `drynx.spice`, the top level with its wire loads |
| `benches/` | ngspice decks, their Python drivers, the lock judge and the measurement code |
| `model/` | the loop's model: correction curve, cycle map, ring gain, start-up sequence, noise |
| `rtl/` | `drynx_ctrl.sv` and, in `rtl/tb/`, its cocotb bench with the model as plant |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, the model and the bench drivers; `tests/faults/` holds the planted bugs |
| `doc/` | the design review table and the failure notes |
