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

Every analog block is a first-cut transistor design; none is drawn yet, so every
transistor figure below comes from the schematic with estimated wire loads. The
model (`model/`, NumPy and SciPy) takes its parameters from block runs at the same
corner, and its figures are model estimates. `signoff/pending` lists every row and
part that is still open, each with its reason.

## How the loop is verified

The whole transistor loop costs about 10 s of CPU a simulated nanosecond, so the
loop is judged by two runs at each corner. The settling deck is the top level
itself (`blocks/drynx.spice` under the transistor deck `benches/loop.sp`) with the
definitions of the ring, the dividers and the phase buffers replaced: the ring by a
behavioural ring fitted to this corner's tuning run and kicks scan, which keeps the
ring's own V-to-I and injected stage as the loads of vctl and the injection lines;
each divider by a count of its input's crossings; and each phase buffer by its own
bias-line tails (copied from `blocks/phbuf.spice` by `benches/loop_settle.py`, with
their drains on vcc), its output resting low. The behavioural ring drives every node
through 50 ohm, so the buffers' followers, pre-amplifiers and CMOS stages act on
nothing in this deck, and no block of the loop reads a phase output; with the
followers in it, its operating point failed at fast. The refbuf, sampler, pump, filter, PFD and
bias cell are the top's, wired as the top wires them. The deck integrates by gear
with a largest step of 1/50 of the ring period, since under trapezoidal integration
the slow corner's run stopped on its timestep in the ring's injected-stage copy
(`doc/failures/loop-settle-timestep-slow.rst`). The kicks scan covers the
whole cycle coarsely and the window of phases that the rest search and the settling
run pass through finely; a pulse that lands outside that window voids the run,
because the behavioural ring's correction there is not measured. This ring is fitted to the
tuning deck, not to the whole deck: between pulses the whole deck's ring runs several
hundred ppm off it in each of the logic's states, and the transistor ring's waveform
moves the sampler's turn by about 8 ps at tt against the behavioural ring's sine (runs by
hand on the tree of commit d505190, schematic), so
CAL's code and the rest carry to the whole deck only to within several codes
(`doc/failures/loop-cal-code-gap.rst`).

In that deck the bench first runs CAL's own search (`model/calibration.py`, the
logic's coarse search and bisection with one reading a code, since a noiseless run
decides the same way every time) with the ring free-running at N f_ref, tracking off
and vctl held. One ngspice session is halted 5 ns after every reference edge to read
the held decision and the polarity and to set the next code. In the same session
vctl then steps down by 100 ppm a cycle, from 0 to -700 ppm, until the decisions
turn from early to late; CAL's final check is the first of those readings. The rest
point is the offset whose fixed point sits at the phase between the two readings of
the turn. CAL takes the first code that reads early, so the rest lies up to one trim
step on the slow side of N f_ref.

The settling run then starts 120 ppm from the rest point on the side of the
locking range's nearer edge, with a phase error of 72 degrees, and is judged after
36 reference cycles. It is locked only when the ring's phase has settled over the
last 20 (`judge.loop_lock`), vc1 steps the way of at least nine in ten counted
decisions (down for early), vc1's free-running error has crossed the rest point and
ends within 300 ppm of N f_ref, and decisions of both signs follow the ignored
cycles. The run goes on for 40 reference cycles after its verdict, and
`freq_err_ppm` is the worst mean frequency error of the ring's eight phases over
them against N x 150 MHz.

At the verdict the transistor run starts from the settling run's vctl, vc1 and
ring phase, beside the 40 locked cycles: every block as transistors, the phase
buffers on, ten reference cycles with a reference phase step of 10 degrees after
the third. The ring's phase at each pulse is read from a line through s2's crossings
before it, as the kicks read it. The run is locked only when every reference cycle
holds N cycles of s2 and N rising edges on every phase; every decision beyond 3.5
degrees of the zero that CAL put the sampler's turn on says early while the ring
leads it and late while it lags; the step's own cycle reads early; every early
decision lies at a higher phase than every late one (one turn); and vc1 steps the
way of at least nine in ten decisions. The power row is read over this run.

`make cal-check` compares CAL's code in the settling deck with the code that the
whole transistor deck's own search settles on at tt. `make reversed-pump` applies
`tests/faults/loop_pump_reversed.patch` (a deliberate test bug: the pump's tracking
input reversed) to a copy of the project and runs the settling run at tt; the
bench must call that loop unlocked.

Lock of an injected ring is judged by the ring's phase at every pulse, counted on
s2, which the pulse does not drive (`benches/judge.py`). A run is locked when that
phase spreads by at most 2 degrees with no growth over its last 20 of at least 36
reference cycles, a line fitted to it drifts by less than 0.01 degree a cycle, and
every reference cycle holds exactly N ring cycles; a period-2 hop, a p:q orbit and
a beat are told apart and never read as lock. The range bench counts a locked run
only when s0's phase at the pulse, read as the kicks read it, lies on the timed
branch of the kicks' c(phi), and only when s0 makes no runt. It reads f0 from 30 to
60 ns of a free run whose cascode line is held at its operating point through the
start-up, since the line otherwise relaxes for about 50 ns and slows the ring by
about 190 ppm (`doc/failures/range-cascode-start-up.rst`). The bench brackets each
edge with runs at 12.5% inside and outside the edge that the kicks' map predicts,
stepping out or in only where no bracket forms, and gives the edge as the last
offset shown locked with its bracket. A monitor that only observes s2 and inj_p
stops an unlocked run at its first judged reference cycle without N ring cycles
(cycles before the judged ones may miss a count while the ring pulls in); the run
whose beat is read runs its full length. At 90% of the nearer edge one more run
starts 30 degrees from the model's fixed point, and its count of reference cycles
to settle within 2 degrees is set against the model's count on the same kicks.

The ring benches (the kicks scans, the range bench's injected runs, the model's
ISF and supply runs, the band table and the presets) do not simulate the refbuf's
transistors. Each records the refbuf's own loaded output at its corner in a short
run and replays it through the refbuf's output impedance: the injection pulses for
the kicks and the range, the idle levels elsewhere. `make replay-check` compares
c(phi) of the replayed and the full deck at eight phases at tt, and the replay is
used only while every difference is within 0.5 degree.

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
| CAL in the settling deck: dly code; rest point from the rest search | 62; -89.5 ppm | 61; -81.9 ppm | 52; -163.6 ppm | `loop`, schematic and behavioural ring, bd0c5de |
| settling run from 120 ppm below the rest point, 36 cycles: counted late and early decisions; vc1 with them; vc1's free-running error at the end against N f_ref; verdict | 18 and 17; 34 of 34; -86.3 ppm; locked | 17 and 18; 34 of 34; -114.9 ppm; locked | 26 and 10; 35 of 35; +46.0 ppm; locked | `loop`, schematic and behavioural ring, bd0c5de |
| 40 held cycles after the verdict: locked; `freq_err_ppm` (eight phases) | 1; 1.17 ppm | 1; 0.62 ppm | 1; 0.76 ppm | `loop`, schematic and behavioural ring, bd0c5de |
| transistor run, ten cycles with a 10 degree step: N ring cycles and N edges on every phase in each cycle; late and early; correction's sign; locked | yes; 8 and 2; right; 1 | yes; 9 and 1; not shown, every judged decision late (`doc/failures/loop-transistor-turn-slow.rst`); 0 | yes; 8 and 2; right; 1 | `loop`, schematic, bd0c5de |
| transistor run: its own output frequency error over the step; the step's own phase change | 76.8 ppm; 9.66 deg | 124.8 ppm; 9.83 deg | 126.8 ppm; 8.72 deg | `loop`, schematic, bd0c5de |
| power, both supplies, eight buffers on (transistor run) | 37.50 mW | (36.51 mW) | (39.45 mW) | `loop`, schematic, bd0c5de |
| step response against the model, worst error as a share of the step | 5.31% | 2.54% | 25.88% | `loop`, schematic and model, bd0c5de |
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

The sampler's timing latch taps s3 and its polarity latch s1. The logic's CAL state
sets dly from the sampler's own decisions, starting at code 0 and stepping up by
about T/8 before its bisection. The trim's charging device is twice as wide as
before, so a step is 1.26, 1.93 and 0.79 ps at tt, slow and fast (refbuf deck, dly 0
and 127, commit 80fc39f); CAL takes the first code that reads early, so the rest
point lies up to one step on the slow side of N f_ref
(`doc/failures/cal-residual-one-step.rst`). `make cal-check` at tt (commit
8c8906c, schematic, with the settling deck then integrated by the trapezoidal rule)
put CAL's search in the settling deck on code 63 and the same search in the whole
transistor deck on code 64, within a code; that run's whole deck, free-running with
the buffers off, read 513 ppm below the tuning deck's curve. Rerun on commit 20a704a
(tt, schematic, the settling deck under gear), `make cal-check` put the settling
deck's search on code 62 and the whole transistor deck's on code 64, a gap of
-2 codes, with the whole deck's free run again 513.4 ppm below the curve. Runs by
hand at tt on edited copies of that check's decks (tree of commit d505190, schematic;
`doc/failures/loop-cal-code-gap.rst`) show that the two decks agree that closely only
because two errors of about 5 and 6 codes cancel: in CAL the whole deck's ring runs
about 1070 ppm fast of N f_ref between pulses (the pulses' own after-effect about 850
ppm, the sampler's clock about 120 ppm), and the behavioural ring's sine puts the
sampler's turn about 8 ps from where the transistor ring's waveform puts it. With both
put into the behavioural ring, the settling deck's search gave code 63; the loop bench
does not do that yet. At slow the same check, run by hand through its module
(`python -m benches.loop_cal_check --corner slow`, tree of commit d505190, schematic,
3041 s of CPU), put the settling deck on code 61 and the whole deck on code 65, a gap
of -4 codes (about 7.7 ps), with the whole deck's free run 903.4 ppm below the curve;
the slow transistor run's decisions, all late, agree with it
(`doc/failures/loop-transistor-turn-slow.rst`). The reversed-pump test
(`tests.reversed_pump`, the module that `make reversed-pump` runs, on commit b910eac,
tt, schematic, the present settling deck) printed `reversed_pump_caught = 1`: with
CAL's code 62 and the rest at -89.5 ppm, the settling run was not locked, since vc1
moved with 0 of its 34 counted decisions, its free-running error came no nearer the
rest point than -112.9 ppm from a start at -119.9 ppm, it ended 663.8 ppm from N
f_ref, and after the ignored cycles the decisions read 0 early and 35 late.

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
