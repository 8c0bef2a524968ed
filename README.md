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

The IP is a first-cut transistor design on the schematic with estimated wire loads;
none of it is drawn yet, so no figure below comes from an extracted layout. The model
(`model/`, NumPy and SciPy) takes its parameters from block runs at the same corner, and
its figures are model estimates. Only `signoff run` ending in SIGNOFF PASS signs the IP off;
today it ends in SIGNOFF OPEN, with every open row in `signoff/pending`.

## Getting started

On a fresh machine with the tools below, from the project root:

    make lock-plot

runs the main job: the loop session at tt, the whole transistor loop from a free run through
CAL and TRACK into lock, and draws its lock transient into `doc/loop_lock_tt.png`. It takes
about 32 minutes of one core (1919 s of CPU in the session of the working tree on top of commit f5c1d9f, by hand, schematic).

    make check

runs the tests and the sign-off of every configuration, then prints `signoff/pending`. This is
what `.ci/run` calls, after it installs what the check uses; on 8 cores it takes about
an hour and a half (the schedule below).

## How the loop is verified

The loop is proved by one session of the whole transistor deck at each corner: the top
level `blocks/drynx.spice` with every block as transistors, under `benches/loop.sp`, driven
through ngspice's pipe by `benches/loop_session.py`. The deck holds the logic's outputs on
1 kohm sources, and the driver moves them at the instants that the logic would, 5 ns after a
rising reference edge, where the held decision has settled and the trim node sits low.

1. Preset. The band search runs on the ring deck (`benches/band.py`) and gives the band,
   its vctl for N f_ref and the ring's gain K_ring. A probe run of the whole deck free-runs
   for 22 ns from the operating point (buffers on, reference running, injection off), and
   its frequency from 16 to 22 ns, corrected once through K_ring, sets the hold. The session
   then starts from the operating point at that hold, reads its own free run from 18 to 28
   ns and makes a second, small correction. The bias lines that the ring's taps and buffers
   load settle for about 20 ns after the operating point, and the ring follows a step of
   vctl with a tail of some 20 ns, hence the probe
   (`doc/failures/loop-session-free-run-start.rst`).
2. CAL. Injection turns on with both pumps off and vctl and vc1 held through 1 ohm. After
   two pulses the logic's own search (`model/calibration.py`: coarse steps of 16 codes from
   code 0, then bisection and the final check) reads one decision a code, since a noiseless
   run decides the same way every time.
3. Rest search. The held vctl is bisected on the sampler's decision from +-400 ppm to 25 ppm
   of CAL's vctl, CAL's final check being the first reading. The ring follows each step
   slowly, so a step is read in the third cycle after it
   (`doc/failures/loop-session-rest-dwell.rst`). A search that reads one way to the edge of
   its span voids the session.
4. TRACK. vctl and vc1 are moved 120 ppm below the rest, towards the locking range's nearer
   edge (the plus edge, at the branch's advance extreme; the minus edge lies at the curve's
   wrap), and at the next reference edge the hold is released, tracking turns on and the
   reference steps 20 degrees earlier, which makes the ring lag by the step like the offset
   does. The step swaps two 50 ohm sources while both are low. TRACK runs 44 reference
   cycles.
5. At slow the session runs 4 more reference cycles with every time step at most 1/200 of
   a ring cycle, forced by a breakpoint grid, for the reference spur.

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
(from 1 ns after each pulse to 0.3 ns before the next) in those 20 cycles against its free
run at the same vctl. At slow, `spur_dbc` is the worst phase's sideband at f_ref, from a line
and tone fitted together to its rising edges over the 4 spur cycles, read only when TRACK
showed decisions of both signs. A session that is not locked prints these figures under
other names, so that no row takes them.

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

## Results

Each row names the run that made it. Rows marked bd0c5de come from the clean-clone
run of `.ci/run` on commit bd0c5de (`signoff run signoff/drynx.toml`, each bench at
tt, slow and fast); the band, range, model, logic and flow benches printed the same
figures there as in the clean-clone run of commit 674ba7f, and the clean-clone run of
commit 7de8416, which changes only documents and the pending list, printed the same
figures for every row. Rows marked b9f9597 come
from the clean-clone run of that commit and were not reprinted since. Transistor
figures are from the schematic with estimated wire loads; rows marked model are
model estimates from block runs that the same bench made at that corner. No figure
comes from an extracted layout: the ring is not drawn.

| figure | tt | slow | fast | bench, source |
|---|---|---|---|---|
| band for 2.4 GHz, margin to its nearer edge | 11, 9.38% | 4, 7.14% | 19, 10.12% | `band`, schematic, bd0c5de |
| band for 1.8 GHz, margin | 21, 10.07% | 13, 10.69% | 31, 9.82% | `band`, schematic, bd0c5de |
| K_ring at 2.4 GHz; least fine span of the bands the search can choose, 2.4 and 1.8 GHz | 847.3 MHz/V; 20.74%, 21.61% | 724.3 MHz/V; 17.63%, 21.67% | 824.6 MHz/V; 21.18%, 21.29% | `band`, schematic, bd0c5de |
| ring swing at 2.4 and 1.8 GHz; ring power at 2.4 GHz | 0.419, 0.422 V; 16.602 mW | 0.414, 0.402 V; 14.661 mW | 0.418, 0.424 V; 18.775 mW | `band`, schematic, bd0c5de |
| ring cycles a div_clk cycle at band 0, vctl 0.9 V, divide by 16 and by 12 | 16 and 12 | 16 and 12 | 16 and 12 | `band`, schematic, bd0c5de |
| vcc ramp, enable low: worst lv device; worst npn13G2 Vce | 1.2000 V; 0.5611 V | 1.1400 V; 0.3931 V | 1.2600 V; 0.6715 V | `band`, schematic, bd0c5de |
| ring running: worst lv device (the injection lines' gates); worst npn13G2 Vce | 1.2699 V; 1.2507 V | 1.2388 V; 1.1600 V | 1.3203 V; 1.2967 V | `band`, schematic, bd0c5de |
| pw code and width (about 0.53 T) | 1, 217.6 ps | 0, 208.0 ps | 2, 211.9 ps | `range`, schematic, b9f9597 |
| f0 from 30 to 60 ns of the held free run: error from 2.4 GHz; drift over the window; the kicks' early reading against it | -0.037%; -26.7 ppm; -379.6 ppm | -0.021%; -15.0 ppm; -216.8 ppm | -0.047%; -39.3 ppm; -469.6 ppm | `range`, schematic, b9f9597 (the same in bd0c5de) |
| kicks scan (refbuf replayed): stable zeros; the timed zero (beta) | 1; 22.8 deg (1.05) | 1; 14.5 deg (0.97) | 1; 31.2 deg (0.80) | `range`, schematic, bd0c5de |
| timed branch: phases from start to end; c_max and c_min | 279.8 to 196.3 deg; +112.5, -180.0 deg | 268.7 to 197.8 deg; +120.7, -180.0 deg | 301.0 to 204.5 deg; +82.5, -180.0 deg | `range`, schematic, b9f9597 |
| beta along the branch; runts on s0 on it (within +-70 degrees of correction) | 0.84 to 1.32 (0.94 to 1.32); 3 (0) | 0.25 to 1.98 (0.87 to 1.29); 4 (0) | 0.62 to 1.83 (0.62 to 1.83); 0 (0) | `range`, schematic, b9f9597 |
| map's edges on the branch | +1.991%, -3.030% | +2.140%, -3.030% | +1.454%, -3.030% | `range`, model on the kicks, b9f9597 |
| shift of each stage's crossing per degree of phase error before the pulse, s0, s1, s2, s3 | 0.39, 0.33, 0.27, 0.92 | 0.39, 0.34, 0.29, 0.96 | 0.60, 0.55, 0.52, 0.93 | `range`, schematic, b9f9597 |
| locking range: last offset shown locked, + and - | +1.408%, -2.652% | +1.420%, -2.652% | +1.302%, -2.652% | `range`, schematic, bd0c5de |
| settling at 90% of the nearer edge from about 29 degrees off: bench and model cycles, error | at +1.267%: 2 and 2, 0.0% | at +1.278%: 2 and 2, 0.0% | at +1.172%: 2 and 2, 0.0% | `range`, schematic and model, bd0c5de |
| lock time, cold start to LOCK with CAL; with one CAL restart | 16.160 us; 18.213 us | 16.160 us; 18.213 us | 16.160 us; 18.213 us | `model`, model, bd0c5de |
| jitter of the ring's own devices, 10 kHz to 75 MHz (not the row's figure) | 1.046 ps | 1.554 ps | 0.903 ps | `model`, model, bd0c5de |
| supply-induced jitter, 20 mV at 1 MHz (stretch row, unmet) | 27.274 ps | 21.912 ps | 16.486 ps | `model`, model, bd0c5de |
| logic bench: failed checks, impossible calibration flagged, unknown outputs after reset | 0, 1, 0 (30 cases) | | | `logic`, Icarus on the model's plant, bd0c5de |
| logic through the stock OpenROAD flow: setup and hold slack at the slow and fast Liberty corners, 5% derate; route and antenna violations | slow 0.409 and 0.262 ns, fast 1.370 and 0.111 ns; 0 and 0 | | | `flow`, OpenROAD, bd0c5de |

The ring now has 357 ohm loads and 32 units of 50 uA a stage, its cascode bias comes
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

The phase buffers compare sNp with sNn in a DC-coupled npn13G2 pair on the input
followers, under a common drop; each side of the pair is coupled into its own
self-biased CMOS inverter, and a weakly cross-coupled pair of inverters combines
them, so that only the differential crossing sets the edge. The front end takes
the bias line directly, so enabling the buffers no longer moves the ring
(`doc/failures/phbuf-enable-moves-ring.rst`). The buffer bench
(`benches.phbuf`, commit 1ff0327, schematic, a sine stand-in for the ring at 2.4
GHz) gives a duty cycle of 50.1, 52.0 and 49.9% and a delay skew of +0.5, +8.5 and
-0.5 ps at tt, slow and fast, 1.38 to 1.42 mW a buffer, and the pair's Vce from
0.704 to 1.248, 0.266 to 0.964 and 1.012 to 1.426 V.

The model's figures at tt come from the same run. `make replay-check` was not rerun
on the new ring and refbuf: its last run (tt, commit 1e995f3, schematic) compared
the second build's ring.

## Commands

The tests, then the sign-off of every configuration in `signoff/`, then the
pending list (this is what `.ci/run` calls):

    make check

One bench at one corner while designing, for example the band table at slow:

    signoff sim signoff/drynx.toml band --corner slow

The benches also run by hand from the project root, for example
`.venv/bin/python -m benches.range --corner tt`. `make flow` takes the logic
through the stock OpenROAD flow (the `flow` bench), `make replay-check` compares the
replayed refbuf with the full deck at tt, `make tuning-plot` runs all 32 bands at tt
and writes `doc/ring_tuning.png`, and `make behavioural` runs the first behavioural
loop deck. `make cal-check` compares CAL's code in the loop bench's settling deck
with the whole transistor deck's at tt, and `make reversed-pump` runs the settling
run at tt on a copy with the pump's tracking input reversed; each writes its result
into `runs/`. The phase buffer's benches run with
`.venv/bin/python -m benches.phbuf --corner tt`.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (with its
OSDI models), Python 3.11 with the packages of `requirements.txt` (cocotb among
them), Icarus Verilog for the logic bench, OpenROAD-flow-scripts under
`$FLOW_HOME` with Yosys (its `read_slang`), OpenROAD, KLayout, Tcl and GNU time
for the logic's flow, GNU make, and `signoff`, the sign-off command. `signoff run signoff/drynx.toml` judges every row of the specification.
Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list.

## CPU time

User time of ngspice (and of the model), as each bench prints it in `cpu_s`, in the
clean-clone runs of `.ci/run` on this project's 8-core machine, with every bench at
every corner running side by side: commit bd0c5de and commit 7de8416. The budget is
the architecture's, in core-minutes a corner.

| bench | budget | tt, bd0c5de | slow, bd0c5de | fast, bd0c5de | tt, 7de8416 | slow, 7de8416 | fast, 7de8416 |
|---|---|---|---|---|---|---|---|
| `band` | 600 s | 696 s | 735 s | 954 s | 811 s | 735 s | 868 s |
| `range` | 2400 s | 3647 s | 3561 s | 4717 s | 3679 s | 3637 s | 4760 s |
| `model` | 900 s | 980 s | 991 s | 1318 s | 964 s | 975 s | 1352 s |
| `loop` | 3300 s | 4967 s | 4827 s | 6439 s | 5148 s | 4932 s | 6474 s |
| `logic` | 180 s | 86 s | | | 86 s | | |
| `flow` | 900 s | 908 s | | | 800 s | | |

Commit 7de8416 changes only documents and the pending list against bd0c5de, and every
bench printed the same figures in both runs; the CPU of one bench moves with what runs
beside it. The loop bench runs its block runs and kicks, CAL's search and the rest
search, then a 36-cycle settling run with 40 held cycles beside the transistor run. In
the run of 7de8416 the loop, range, model and band benches miss their budgets at every
corner, and the flow keeps its 900 s (it missed it by 8 s in the run of bd0c5de;
`ci_time` in `signoff/pending`).

### Schedule of the clean-clone run of commit 7de8416

The whole run took 87.3 minutes of wall time (5238 s); the spec check took 4962 s
(82.7 minutes), starting 2.8 minutes in, after the venv and the tests (867 passed in
118.6 s), and the fault took 108 s after it. Times are minutes from the start of
`.ci/run`, read from the bench folders' files.

| bench | tt | slow | fast |
|---|---|---|---|
| `loop` | 2.8 to 69.0 | 2.8 to 66.3 | 2.8 to 85.5 |
| `range` | 2.8 to 79.0 | 2.8 to 79.1 | 2.8 to 85.1 |
| `model` | 2.8 to 27.0 | 2.8 to 28.0 | 27.0 to 71.9 |
| `band` | 28.0 to 45.0 | 45.0 to 62.0 | 62.0 to 73.0 |
| `logic` | 66.3 to 67.8 | | |
| `flow` | 67.8 to 78.1 | | |
| fault | 85.5 to 87.3 | | |

The loop bench at fast, with its 76 cycles of settling run, ends the spec check, with
the range bench at fast beside it.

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
