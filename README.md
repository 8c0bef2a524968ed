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
kicks scan. It starts off the tracking rest point on each side in turn (at tt also
in the second lock state) and is locked only when the phase has settled, the
free-running error has shrunk and the sampler's decisions have changed sign. The
transistor run then starts every block in lock from the settling run's end for ten
reference cycles, with a reference phase step after the third.

Lock of an injected ring is judged by the ring's phase at every pulse, counted on
s2, which the pulse does not drive (`benches/judge.py`). A run is locked when that
phase spreads by at most 2 degrees with no growth over its last 20 of at least 36
reference cycles and every reference cycle holds exactly N ring cycles; a
period-2 hop, a p:q orbit and a beat are told apart and never read as lock.

## Results

Every figure here comes from the clean-clone run of `.ci/run` (`signoff run
signoff/drynx.toml`, which runs each bench at tt, slow and fast) unless a row names
another run. Transistor figures are from the schematic with estimated wire loads;
rows marked model are model estimates from block runs that the same bench made at
that corner. In that run the `range` bench printed its figures with a `range.`
prefix, which sign-off did not take as the rows' figures, so its rows read
unmeasured there; the figures below are the ones it printed, and the prefix has
been dropped since.

| figure | tt | slow | fast | bench, source |
|---|---|---|---|---|
| band for 2.4 GHz, margin to its nearer edge | 4, 9.14% | none holds it: band 0 spans 2.020 to 2.279 GHz (-5.04%) | 12, 11.32% | `band`, schematic |
| band for 1.8 GHz, margin | 15, 9.77% | 6, 5.49% | 25, 12.62% | `band`, schematic |
| K_ring at 2.4 GHz; fine span of the candidate bands, least | 772.8 MHz/V; 19.0% | (no band); 12.1% | 1078.9 MHz/V; 26.9% | `band`, schematic |
| ring swing at 2.4 GHz; ring power | 0.420 V; 12.94 mW | 0.441 V | 0.348 V; 12.35 mW | `band`, schematic |
| ring cycles a div_clk cycle at band 0, vctl 0.9 V, divide by 16 and by 12 | 16 and 12 | 16 and 12 | 16 and 12 | `band`, schematic |
| vcc ramp, enable low: worst lv device; worst npn13G2 Vce | 1.200 V; 0.569 V | 1.140 V; 0.402 V | 1.941 V (latch tail keep switch, pending); 0.676 V | `band`, schematic |
| ring running: worst lv device; worst npn13G2 Vce | 1.281 V; 1.250 V | 1.239 V; 1.173 V | 1.330 V; 1.216 V | `band`, schematic |
| locking range by bisection, + and - (inside and outside runs) | +0.736% (0.655, 0.818), -1.639% (1.405, 1.874) | bench stops: no band holds 2.4 GHz | +0.923%, -1.632% | `range`, schematic |
| kicks scan: c_max, c_min; stable zero (beta); map's edges | +37.5, -110.0 deg; 83.1 deg (0.95); +0.655%, -1.874% | | +46.9, -109.5 deg; 84.4 deg (0.77); +0.820%, -1.866% | `range`, schematic and model |
| beat extremes of one beating run, method gap | run at +0.818%: +0.616%, -1.651%, gap 16.4% | | run at +1.025%: +0.806%, -1.670%, gap 12.6% | `range`, schematic |
| runts on s0 in the locked runs | 0 | | 0 | `range`, schematic |
| settling runs (behavioural ring): early and late decisions, free-running error start to end | above the rest point 31 and 0, +120 to -167 ppm; below 31 and 0, -120 to -408 ppm; second state 6 and 25, +120 to +273 ppm; none locked | bench stops: no band holds 2.4 GHz | above 31 and 0, +120 to -221 ppm; below 31 and 0, -120 to -461 ppm; none locked | `loop`, schematic and behavioural ring |
| transistor run: locked; worst output frequency error; correction sign right | 0; 38157 ppm; no | | 0; 2653 ppm; no (power 35.84 mW) | `loop`, schematic |
| power, both supplies, eight buffers on (transistor run) | 33.70 mW | | | `loop`, schematic |
| step response against the model, worst error as a share of the step | 2583% (the run is not in lock) | | | `loop`, schematic and model |
| lock time, cold start to LOCK (band search included) | 13.75 us (bias 1.00, band 8.43, ACQ 2.56, TRACK 1.76) | no band holds 2.4 GHz | 13.71 us | `model`, model |
| pump: I_cp up and down; tracking charge; tracking step | 30.31 and 30.62 uA; 3.85 fC; 14.2 ppm | | | `model`, schematic |
| filter R1, C1, C2 (C2 with the V-to-I's load) | 7.60 kohm, 82.0 pF, 5.56 pF | | | `model`, schematic |
| jitter of the ring's own devices, 10 kHz to 75 MHz (not the row's figure) | 1.69 ps | | | `model`, model |
| supply-induced jitter, 20 mV at 1 MHz on vdd (stretch row, unmet) | 12.4 ps | | | `model`, model |
| logic bench: failed checks, impossible calibration flagged, unknown outputs after reset | 0, 1, 0 (17 cases) | | | `logic`, Icarus on the model's plant |

The ring's injection steers 0.6 of the switching pair's tail of s0; the scans of
other shares and the reason are in `doc/failures/ring-injection-strength.rst`. The
sampler reads the timed stage s2 high on both sides of the tracking rest point, so
the settling runs give decisions of one sign and the loop rows are unmet
(`doc/failures/loop-sampler-late-on-s2.rst`). At slow no band holds 2.4 GHz with
the wire loads of the top level (`doc/failures/ring-slow-band-top.rst`), so the
`range`, `model` and `loop` benches stop there at their band search.

## Commands

The tests, then the sign-off of every configuration in `signoff/`, then the
pending list (this is what `.ci/run` calls):

    make check

One bench at one corner while designing, for example the band table at slow:

    signoff sim signoff/drynx.toml band --corner slow

The benches also run by hand from the project root, for example
`.venv/bin/python -m benches.range --corner tt`. `make tuning-plot` runs all 32
bands at tt and writes `doc/ring_tuning.png`, and `make behavioural` runs the
first behavioural loop deck.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (with its
OSDI models), Python 3.11 with the packages of `requirements.txt` (cocotb among
them), Icarus Verilog for the logic bench, GNU make, and `signoff`, the sign-off
command. `signoff run signoff/drynx.toml` judges every row of the specification.
Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list.

## CPU time

User time of ngspice (and of the model), as each bench prints it in `cpu_s`, in
the clean-clone run of `.ci/run` on this project's 8-core machine, with every bench
at every corner running side by side. A bench that stopped at its band search
printed no time; its cost there is a few minutes.

| bench | tt | slow | fast |
|---|---|---|---|
| `band` | 866 s | 867 s | 1113 s |
| `range` | 5544 s | stopped at its band search | 7323 s |
| `model` | 1646 s | stopped at its band search | 2157 s |
| `loop` | 4724 s (kicks 1040, each settling run about 830, transistor run 789) | stopped at its band search | 5022 s (kicks 1345, each settling run about 1075, transistor run 1069) |
| `logic` | 129 s of wall time, no corners | | |

The whole run took 82 minutes of wall time (497 minutes of user time), over the 60 minutes that the
plan allows. The kicks scan that `range`, `model` and `loop` each make costs
about 15 to 17 core-minutes a corner, and the injected runs of `range` (36
reference cycles each, about 3 s of CPU a simulated nanosecond) most of the rest.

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
