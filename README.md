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
   |  |                 [sampler]<--s2, s0--[ring]==s0..s3==[phbuf] x 8 ==> ph0..ph7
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
loop is judged by two runs at each corner. The settling run keeps the refbuf,
sampler, charge pump, filter, PFD and bias cell as transistors and replaces the
ring and dividers by a behavioural ring fitted to this corner's tuning run and
kicks scan. The kicks scan covers the whole cycle coarsely and the window of phases
that the rest search and the settling run pass through finely; a pulse that lands
outside that window voids the run, because the behavioural ring's correction there
is not measured. The tracking rest point is found first, in the same deck with the
pump's tracking input off, as the offset where the sampler's decisions turn from late
to early along a ramp of the free-running offset over 16 reference cycles. One
settling run then starts 120 ppm off that point on the side of the locking range's
nearer edge, with a phase error, and is locked only when the phase has settled, vc1's
error has reached the far side of the rest point (or come within one tracking step
of it), and the sampler's decisions have taken both signs after the pull-in. The
transistor run then starts every block in lock from the settling run's end for ten
reference cycles, with a reference phase step after the third. It counts s2's cycles
and every phase's edges in reference cycles whose bounds sit between the edges, and
takes the correction's sign as right when the decisions before the step follow the
free-running error, the step's own cycle reads early, and every early decision lies
at a higher phase than every late one (one turn of the sampler).

Lock of an injected ring is judged by the ring's phase at every pulse, counted on
s2, which the pulse does not drive (`benches/judge.py`). A run is locked when that
phase spreads by at most 2 degrees with no growth over its last 20 of at least 36
reference cycles and every reference cycle holds exactly N ring cycles; a
period-2 hop, a p:q orbit and a beat are told apart and never read as lock. The
range bench brackets each edge with runs at 12.5% inside and outside the edge that
the kicks' map predicts, stepping out or in only where no bracket forms, and gives
the edge as the last offset shown locked with its bracket. A monitor that only
observes s2 and inj_p stops an unlocked run at its first judged reference cycle
without N ring cycles (cycles before the judged ones may miss a count while the
ring pulls in); the run whose beat is read runs its full length.

The ring benches (the kicks scans, the range bench's injected runs, the model's
ISF and supply runs, the band table and the presets) do not simulate the refbuf's
transistors. Each records the refbuf's own loaded output at its corner in a short
run and replays it through the refbuf's output impedance: the injection pulses for
the kicks and the range, the idle levels elsewhere. `make replay-check` compares
c(phi) of the replayed and the full deck at eight phases at tt, and the replay is
used only while every difference is within 0.5 degree. Loop decks keep every block
but the ring and dividers as transistors.

## Results

Every figure here comes from the clean-clone run of `.ci/run` on commit 78db993
(`signoff run signoff/drynx.toml`, each bench at tt, slow and fast) unless a row names
another run. Transistor figures are from the schematic with estimated wire loads;
rows marked model are model estimates from block runs that the same bench made at
that corner.

| figure | tt | slow | fast | bench, source |
|---|---|---|---|---|
| band for 2.4 GHz, margin to its nearer edge | 4, 9.35% | none holds it: band 0 spans 2.009 to 2.263 GHz (-5.69%) | 12, 11.21% | `band`, schematic |
| band for 1.8 GHz, margin | 15, 9.64% | 6, 5.42% | 25, 12.69% | `band`, schematic |
| K_ring at 2.4 GHz; fine span of the candidate bands, least | 762.9 MHz/V; 18.8% | (no band); 12.0% | 1074.0 MHz/V; 26.8% | `band`, schematic |
| ring swing at 2.4 GHz; ring power | 0.422 V; 14.22 mW | 0.443 V | 0.348 V; 13.54 mW | `band`, schematic |
| ring cycles a div_clk cycle at band 0, vctl 0.9 V, divide by 16 and by 12 | 16 and 12 | 16 and 12 | 16 and 12 | `band`, schematic |
| vcc ramp, enable low: worst lv device; worst npn13G2 Vce | 1.200 V; 0.607 V | 1.140 V; 0.453 V | 1.260 V; 0.711 V | `band`, schematic |
| ring running: worst lv device (the injection lines' gates); worst npn13G2 Vce | 1.280 V; 1.278 V | 1.238 V; 1.194 V | 1.330 V; 1.231 V | `band`, schematic |
| locking range by bisection, + and - (inside and outside runs) | +0.798% (0.710, 0.887), -1.695% (1.452, 1.937) | bench stops: no band holds 2.4 GHz | +0.587% (0.503, 0.670), -1.800% (1.600, 2.000) | `range`, schematic |
| kicks scan: c_max, c_min; stable zero (beta); map's edges | +40.6, -113.8 deg; 81.2 deg (0.84); +0.710%, -1.937% | | +38.4, -93.7 deg; 88.6 deg (0.74); +0.670%, -1.600% | `range`, schematic and model |
| beat extremes of one beating run, method gap | run at +0.887%: +0.671%, -1.687%, gap 16.0% | | run at -2.000%: +0.424%, -1.235%, gap 31.4% | `range`, schematic |
| runts on s0 in the locked runs | 0 | | 0 | `range`, schematic |
| rest search: rest point found, its offset from N f_ref (dly code 63) | yes, +429.4 ppm (turn at 84.05 degrees) | bench stops: no band holds 2.4 GHz | no turn within +-800 ppm | `loop`, schematic and behavioural ring |
| settling runs (behavioural ring): early and late decisions, free-running error from the rest point, start to end | above 17 and 14, +120 to +20.7 ppm, locked; below 2 and 29, -120 to +120 ppm, not locked (no turn in its 30 cycles); second state 31 and 0, +120 to -158 ppm, not locked | | around N f_ref, as no rest was found: from +120 ppm 1 early and 30 late, to +423 ppm; from -120 ppm 1 and 30, to +182 ppm; none locked | `loop`, schematic and behavioural ring |
| transistor run: N ring cycles and N edges on every phase; early and late; locked | yes; 2 and 8, fitting one turn, but the three before the step read late with the ring 60 ppm above the rest point; 0 | | yes; 0 and 10 with the ring 254 ppm above N f_ref; 0 | `loop`, schematic |
| transistor run: worst output frequency error | 58.5 ppm | | 20.6 ppm (power 38.04 mW) | `loop`, schematic |
| power, both supplies, eight buffers on (transistor run) | 36.13 mW | | | `loop`, schematic |
| step response against the model, worst error as a share of the step | 6.6% | | 8.5% | `loop`, schematic and model |
| lock time, cold start to LOCK (band search included) | 13.71 us (bias 1.00, band 8.43, ACQ 2.56, TRACK 1.73) | no band holds 2.4 GHz | 13.71 us | `model`, model |
| pump: I_cp up and down; tracking charge; tracking step | 30.31 and 30.62 uA; 3.85 fC; 14.0 ppm | | 27.49 and 27.84 uA; 3.49 fC; 19.9 ppm | `model`, schematic |
| filter R1, C1, C2 (C2 with the V-to-I's load) | 7.60 kohm, 82.0 pF, 5.56 pF | | | `model`, schematic |
| jitter of the ring's own devices, 10 kHz to 75 MHz (not the row's figure) | 1.03 ps | | 1.02 ps | `model`, model |
| supply-induced jitter, 20 mV at 1 MHz on vdd (stretch row, unmet) | 14.9 ps | | 27.8 ps | `model`, model |
| logic bench: failed checks, impossible calibration flagged, unknown outputs after reset | 0, 1, 0 (17 cases) | | | `logic`, Icarus on the model's plant |

The ring's injection steers 0.6 of the switching pair's tail of s0
(`doc/failures/ring-injection-strength.rst`). The refbuf's dly trim puts samp_clk
ahead of the pulse, and the logic's default entry, code 63, comes from the tt
settling deck; no CMOS speed probe sets it at the other corners, so at fast the rest
search finds no turn. At tt the sampler's slave now follows the master only after
it has resolved, which cut the timing latch's hysteresis from 2.6 to 0.66 ps
(`doc/failures/loop-sampler-decision-memory.rst`): the settling run from above the
rest point locks, and the transistor run keeps N cycles and edges with decisions
that fit one turn (`doc/failures/loop-transistor-count-bounds.rst`). The run from
below does not reach the sampler's turn within its 30 cycles, because the rest point
that the ramp's turn gives through the kicks' correction curve lies below the
settling deck's own turn (the behavioural ring sits at 83.8 to 84.0 degrees 120 ppm
above it, where the curve's slope, beta = 0.76, puts about 84.9); the same run by hand with 40 cycles turned early in its
33rd, at 84.08 degrees. The second lock state's zero lies 251 degrees from the
first's, not half a cycle, and the sampler's taps on s2 and s0 cannot time it. So the
loop rows are unmet. At slow no band holds 2.4 GHz with the wire loads of the top level
(`doc/failures/ring-slow-band-top.rst`), so the `range`, `model` and `loop` benches
stop there at their band search.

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
loop deck.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (with its
OSDI models), Python 3.11 with the packages of `requirements.txt` (cocotb among
them), Icarus Verilog for the logic bench, OpenROAD-flow-scripts under
`$FLOW_HOME` with Yosys (its `read_slang`), OpenROAD, KLayout, Tcl and GNU time
for the logic's flow, GNU make, and `signoff`, the sign-off command. `signoff run signoff/drynx.toml` judges every row of the specification.
Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list.

## CPU time

User time of ngspice (and of the model), as each bench prints it in `cpu_s`, in
the clean-clone run of `.ci/run` on commit 78db993 on this project's 8-core machine,
with every bench at every corner running side by side. A bench that stopped at its
band search printed no time; its cost there is a few minutes.

| bench | tt | slow | fast |
|---|---|---|---|
| `band` | 1032 s | 1049 s | 1328 s |
| `range` | 5256 s | stopped at its band search | 6890 s |
| `model` | 1639 s | stopped at its band search | 2057 s |
| `loop` | 5146 s (kicks 1022, rest search 598, settling runs 834, 825 and 735, transistor run 676) | stopped at its band search | 5392 s (kicks 1499, rest search 664, settling runs 929 and 905, transistor run 877) |
| `logic` | about 114 s of wall time, no corners | | |

The whole run took 90 minutes of wall time (5379 s), over the 60 minutes that the
plan allows. Sign-off started the `band`, `range` and `model` benches first and the
`loop` benches some 6 to 11 minutes later, whatever their order in the
configuration, and the `loop` chain at fast (kicks, rest search, settling runs,
transistor run, one after another) ended the run. The `band`, `range` and `model`
decks are the same as in the clean-clone run of commit 5fb64bc, yet their user time
is 10 to 20% higher in this one.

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
