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

Every figure here comes from the clean-clone run of `.ci/run` on commit 1620c80
(`signoff run signoff/drynx.toml`, each bench at tt, slow and fast) unless a row names
another run. Transistor figures are from the schematic with estimated wire loads;
rows marked model are model estimates from block runs that the same bench made at
that corner.

| figure | tt | slow | fast | bench, source |
|---|---|---|---|---|
| band for 2.4 GHz, margin to its nearer edge | 4, 9.35% | none holds it: band 0 spans 2.009 to 2.263 GHz (-5.69%) | 12, 11.21% | `band`, schematic |
| band for 1.8 GHz, margin | 15, 9.64% | 6, 5.42% | 25, 12.69% | `band`, schematic |
| K_ring at 2.4 GHz; fine span of the candidate bands, least | 762.9 MHz/V; 18.8% | (no band); 12.0% | 1074.0 MHz/V; 26.9% | `band`, schematic |
| ring swing at 2.4 GHz; ring power | 0.422 V; 14.22 mW | 0.443 V | 0.348 V; 13.54 mW | `band`, schematic |
| ring cycles a div_clk cycle at band 0, vctl 0.9 V, divide by 16 and by 12 | 16 and 12 | 16 and 12 | 16 and 12 | `band`, schematic |
| vcc ramp, enable low: worst lv device; worst npn13G2 Vce | 1.200 V; 0.607 V | 1.140 V; 0.453 V | 1.260 V; 0.711 V | `band`, schematic |
| ring running: worst lv device (the injection lines' gates); worst npn13G2 Vce | 1.280 V; 1.254 V | 1.238 V; 1.195 V | 1.330 V; 1.245 V | `band`, schematic |
| locking range: last offset shown locked, + and - (bracket) | +0.635% (0.635 to 0.817), -1.690% (1.690 to 2.173) | bench stops: no band holds 2.4 GHz | +0.586% (0.586 to 0.754), -1.400% (1.400 to 1.800) | `range`, schematic |
| kicks scan (36 phases, refbuf replayed): c_max, c_min; stable zeros (beta); map's edges | +41.5, -113.4 deg; 81.2 deg (0.82) and 332.7 deg (0.55); +0.726%, -1.931% | | +38.3, -93.7 deg; 88.2 deg (0.50) and 333.9 deg (0.47); +0.670%, -1.600% | `range`, schematic and model |
| beat extremes of one beating run, method gap | run at +0.817%: +0.694%, -1.727%, gap 9.17% | | run at +0.754%: +0.643%, -1.283%, gap 9.62% | `range`, schematic |
| runts on s0 in the locked runs | 0 | | 0 | `range`, schematic |
| rest search: rest point found, its offset from N f_ref (dly code 63) | yes, +430.3 ppm (turn at 84.14 degrees) | bench stops: no band holds 2.4 GHz | no turn within +-800 ppm | `loop`, schematic and behavioural ring |
| settling run (behavioural ring) from 120 ppm below the rest point: counted early and late decisions, free-running error from the rest point, start to end; verdict | 2 and 27, -119.9 to +126.1 ppm (vc1 ends at +182.3 ppm); locked by its judge | | 0 and 29, -120.0 to +182.6 ppm; not locked (decisions of one sign) | `loop`, schematic and behavioural ring |
| transistor run: N ring cycles and N edges on every phase; early and late; locked | yes; 2 and 8, with 1 decision that follows the free-running error and 3 that do not; 0 | | yes; 0 and 10 with the ring 255 ppm above N f_ref; 0 | `loop`, schematic |
| transistor run: worst output frequency error | 52.1 ppm | | 20.3 ppm (power 38.04 mW) | `loop`, schematic |
| power, both supplies, eight buffers on (transistor run) | 36.13 mW | | | `loop`, schematic |
| step response against the model, worst error as a share of the step | 6.7% | | 8.6% | `loop`, schematic and model |
| lock time, cold start to LOCK (band search included) | 13.92 us (bias 1.00, band 8.43, ACQ 2.56, TRACK 1.93) | no band holds 2.4 GHz | 13.71 us (TRACK 1.73) | `model`, model |
| pump: I_cp up and down; tracking charge; tracking step | 30.31 and 30.62 uA; 3.85 fC; 14.0 ppm | | 27.49 and 27.84 uA; 3.49 fC; 19.9 ppm | `model`, schematic |
| filter R1, C1, C2 (C2 with the V-to-I's load) | 7.60 kohm, 82.0 pF, 5.56 pF | | 6.78 kohm, 73.8 pF, 5.01 pF | `model`, schematic |
| jitter of the ring's own devices, 10 kHz to 75 MHz (not the row's figure) | 1.00 ps | | 0.99 ps | `model`, model |
| supply-induced jitter, 20 mV at 1 MHz on vdd (stretch row, unmet) | 13.6 ps | | 25.9 ps | `model`, model |
| logic bench: failed checks, impossible calibration flagged, unknown outputs after reset | 0, 1, 0 (20 cases) | | | `logic`, Icarus on the model's plant |
| logic through the stock OpenROAD flow: setup and hold slack at the slow and fast Liberty corners, 5% derate; route and antenna violations; core and cell area | slow 0.584 and 0.270 ns, fast 1.439 and 0.112 ns; 0 and 0; 122022 and 57417 um2 | | | `flow`, OpenROAD |

The ring's injection steers 0.6 of the switching pair's tail of s0 for about 85 ps
(`doc/failures/ring-injection-strength.rst`), and its correction curve has two stable
zeros. The sampler's taps on s2 and s0 time the one at 81 degrees, which holds only
about +9 to -114 degrees (the design review's kicks scan at tt, band 4, schematic); the range bench's upper edge belongs to the weak zero at
333 degrees, so the tracking loop cannot use it. The refbuf's dly trim puts samp_clk
ahead of the pulse, and the logic's default entry, code 63, comes from the tt
settling deck. No calibration sets it at the other corners, so at fast the rest
search finds no turn. At tt the settling run is judged locked, but its vc1 ends 182
ppm past the rest point, about 600 ppm above N f_ref, and the transistor run's
decisions do not follow the free-running error (`signoff/pending`, row
lock_transistors_tt). At slow no band holds 2.4 GHz with
the wire loads of the top level (`doc/failures/ring-slow-band-top.rst`), so the
`range`, `model` and `loop` benches stop there at their band search.

The model's jitter figures moved from 1.03 and 14.9 ps (clean-clone run of commit
78db993) to 1.00 and 13.6 ps at tt with the 36-phase kicks, because they follow beta
at the stable zero, which now comes from a split of the zero's bracket
(`doc/failures/model-kicks-gap-at-36.rst`). `make replay-check` (run at tt on
commit 1e995f3, whose replay, kicks deck and blocks are those of commit 1620c80,
schematic) gave a worst difference in c(phi) of -0.156 degrees, at
214 degrees, between the replayed and the full refbuf at eight phases, so the replay
is in use; one kick took 29.0 s of CPU with the full deck and 19.9 s replayed, with
the machine loaded.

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

User time of ngspice (and of the model), as each bench prints it in `cpu_s`, in the
clean-clone runs of `.ci/run` on this project's 8-core machine, with every bench at
every corner running side by side: before the benches were made lean (commit
78db993) and after (commit 1620c80). A bench that stopped at its band search printed
no time; the table gives its wall time there. The budget is the architecture's, in
core-minutes a corner.

| bench | budget | tt, 78db993 | tt, 1620c80 | slow, 1620c80 | fast, 78db993 | fast, 1620c80 |
|---|---|---|---|---|---|---|
| `band` | 600 s | 1032 s | 648 s | 618 s (1049 s before) | 1328 s | 851 s |
| `range` | 1800 s | 5256 s | 2180 s | stopped after 165 s of wall time | 6890 s | 2822 s |
| `model` | 900 s | 1639 s | 909 s | stopped after 254 s of wall time | 2057 s | 1191 s |
| `loop` | 2700 s | 5146 s | 3150 s | stopped after 134 s of wall time | 5392 s | 3772 s |
| `logic` | 180 s | about 114 s of wall time | 65 s | | | |
| `flow` | 900 s | (not built) | 928 s (1037 s of wall time) | | | |

The loop bench's parts in the run of commit 1620c80, tt and fast: band preset,
tuning and pw sweep side by side 388 and 451 s, the refbuf's recorded drive 52 and
64 s, kicks 325 + 250 and 452 + 253 s (whole cycle, then the window), rest search 537
and 645 s, settling run 823 and 928 s, transistor run 775 and 978 s. The range bench
spent 1579 and 2006 s in its four ladder runs and 386 and 556 s in its kicks; the
model bench 459 and 608 s in its kicks and 302 and 391 s in its block runs.

Every bench still misses its budget at tt or fast except the logic. The same decks
take less when the machine is quiet: the range bench at tt took 1882 s run by hand on
commit 1e258a3 with one bisection step more on each side than it now runs. The misses are in
`signoff/pending` (row ci_time).

### Schedule of the clean-clone run of commit 1620c80

The whole run took 55.2 minutes of wall time (3312 s). The spec check started 2.9
minutes in, after the venv and the tests (the tests 128 s), and took 3059 s; the
faults took 77 s after it. Times are minutes from the start of `.ci/run`.

| bench | tt | slow | fast |
|---|---|---|---|
| `loop` | 2.9 to 45.8 | 2.9 to 5.2 (stops at its band search) | 2.9 to 53.9 |
| `range` | 2.9 to 34.2 | 2.9 to 5.7 (stops at its band search) | 2.9 to 37.6 |
| `model` | 2.9 to 27.2 | 2.9 to 7.2 (stops at its band search) | 5.2 to 34.3 |
| `band` | 5.7 to 18.8 | 7.2 to 19.4 | 18.8 to 32.2 |
| `logic` | 19.4 to 20.6 | | |
| `flow` | 20.6 to 37.9 | | |
| faults | 53.9 to 55.2 | | |

The loop bench at fast, whose parts run one after another, ends the spec check.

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
