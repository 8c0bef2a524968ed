# Drynx

Drynx is an injection-locked ring clock multiplier on IHP SG13G2 for the 2.4 GS/s
six-bit time-interleaved ADC of a wireline receiver. A 150 MHz reference is turned
into a short pulse once per cycle and steers the tail current of the first stage of
a four-stage npn13G2 CML ring. The ring gives eight CMOS phases 45 degrees apart at
2.4 GHz (N = 16) or 1.8 GHz (N = 12). A bipolar sampler, clocked by the injection
pulse, reads which side of the injection instant the ring's edge falls on and,
through one charge pump, trims the ring's free-running frequency towards the middle
of its locking range. A counted band search and a PFD bring the ring there first.

```
 ref 150 MHz
   |
 [refbuf]--inj_p/inj_n------------------------------+
   |  |  \--samp_clk (from the inj_p net)            |
   |  |                      v                       v
   |  |                 [sampler]<--s2, s0--[ring]==s0..s3==[phbuf] x 8 ==> ph0..ph7
   |  |                      | early/late    ^  ^           \
   |  | ref_clk              v               |  | band       +--s2--[div2]-[div2]-[phbuf]-[div34]
   |  +------->[pfd]--up/dn->[cp]---vctl-----+  |                                       |
   |              ^            |  \-[lpf]       |                                  div_clk
   |              +------------|----------------|---------------------------------------+
   +--clk75, ref_clk--> logic (not built yet) ---+
 [bias]: ibias_ring, ibias_div, ibias_buf, ibias_smp, icp_ref, vmid      vcc 2.5 V, vdd 1.2 V
```

Every analog block is a first-cut transistor design at the typical corner. The
logic, the model and the ring's layout are not built yet; `signoff/pending` lists
every row and part that is open.

## Results

All figures are at the typical corner (tt: 27 C, vcc 2.5 V, vdd 1.2 V) on the
schematic: no block is drawn or extracted yet, and the model is not built, so no
figure here comes from the model. Each row names the run that made it; the runs
were made with the blocks as committed here. The sign-off benches (`blocks`,
`loop`) print the same figures at every corner when `signoff run` calls them.

| figure | value at tt | run | source |
|---|---|---|---|
| whole transistor loop locked, state a (preset phase error 0.3 ring cycles) | 1 (locked) | `make lock-plot` | schematic |
| whole transistor loop locked, state b (preset phase error 0.8 ring cycles) | 1 (locked) | `make lock-plot` | schematic |
| output frequency error over the last 40 reference cycles, a / b | 61254 / 61254 ppm on ph0, which misses one edge a reference cycle (see `doc/failures/phbuf-injected-stage-runt.rst`) | `make lock-plot` | schematic |
| worst 16-cycle mean frequency error, a / b | -2.6 / -2.9 ppm on s0 | `make lock-plot` | schematic |
| phase drift over the last 40 reference cycles, a / b | -0.0012 / -0.0014 ring cycles | `make lock-plot` | schematic |
| power, both supplies, locked, eight phase buffers on, a / b | 33.58 / 33.58 mW | `make lock-plot` | schematic |
| vctl at start and end of the run, a / b | 0.6127 to 0.6118 V / 0.6127 to 0.6117 V | `make lock-plot` | schematic |
| lock phase, s0 at inj_p's rising crossing, a / b | 289.5 / 289.5 degrees (one lock state) | `make lock-plot` | schematic |
| loop started near the kicks' weak zero (preset 0.04 ring cycles, start 1.8 degrees) and at 0.54 | locked / locked, both end at 289.6 / 289.5 degrees | `python -m benches.loop --corner tt --band 7 --vctl 0.6127 --shift 0.04` (46 reference cycles) | schematic |
| bands with K_ring > 0 | 32 of 32 | `blocks` bench at tt | schematic |
| band table, vctl 0.3 to 0.9 V | 1.2348 to 3.2011 GHz | `make tuning-plot` and `blocks` bench | schematic |
| narrowest band span; smallest K_ring | 16.42%; 467.2 MHz/V | `blocks` bench at tt | schematic |
| 2.4 GHz: band, margin to the nearer band edge | 7, 9.19% | `blocks` bench at tt | schematic |
| 1.8 GHz: band, margin | 18, 9.97% | `blocks` bench at tt | schematic |
| ring power (four stages and V-to-I); dummy loads | 11.93 mW; 1.28 mW | `make tuning-plot` | schematic |
| kicks, band 7: c_max / c_min at 53.5, 75.1 and 104 ps pulses | +47.8 / -82.5, +55.6 / -114.0, +52.3 / -175.0 degrees | `blocks` bench at tt | schematic |
| kicks at 75 ps: stable zeros (beta) | 79.2 degrees (0.97) and 352.5 degrees (0.04) | `blocks` bench at tt | schematic |
| locking range by bisection, + / - | +2.24% (locked at 2.01, not at 2.47) / -2.28% (1.98, 2.57) | `blocks` bench at tt in `signoff run` | schematic |
| beat extremes of one unlocked run 2.47% above f0, as f_max / f0 - 1 and 1 - f_min / f0 | -0.56% / +0.91%: the reference-cycle means stay below f0, so this method does not measure the range here (pending) | `blocks` bench at tt in `signoff run` | schematic |
| vcc ramp with enable low: worst lv device; worst npn13G2 Vce | 1.200 V; 0.568 V | `blocks` bench at tt | schematic |
| running: worst lv device (inj_n); band switch | 1.264 V; 1.249 V (over 1.2 V, pending) | `blocks` bench at tt | schematic |
| injection pulse width, pw codes 0 to 3 | 57.5, 81.7, 104.7, 122.7 ps | `python -m benches.refbuf --corner tt` | schematic |
| samp_clk after inj_p, pw code 1 | 47.2 ps | `python -m benches.refbuf --corner tt` | schematic |
| sampler decision after samp_clk | 27.65 ps, alike in both lock states | `python -m benches.sampler --corner tt` | schematic |
| charge pump, PFD and tracking currents at vctl 0.6 V | 30.9 / 31.2 uA, 3.86 / 3.89 uA | `python -m benches.spice benches/cp.sp --corner tt` | schematic |
| PFD reset delay; up and dn width at zero phase | 243.9 ps; 500.0 / 498.7 ps | `python -m benches.spice benches/pfd.sp --corner tt` | schematic |
| filter: R1, C1, C2; phase margin at K_ring 0.5 / 1 GHz/V | 7.60 kohm, 82.0 pF, 5.50 pF; 61.6 / 56.3 degrees | `python -m benches.spice benches/lpf.sp --corner tt` | schematic |
| bias lines; settling after enable; power | 50.02 uA; 138.9 ns; 0.67 mW | `python -m benches.bias --corner tt` | schematic |
| phase buffer at 2.4 GHz: delay, duty cycle, power | 269.5 ps, 50.08%, 1.52 mW | `python -m benches.phbuf --corner tt` | schematic |

`make lock-plot` runs the loop bench for 50 reference cycles (339 ns); the sign-off
`loop` bench runs 46 (312 ns); both judge the last 40. The `blocks` bench rows come
from `python -m benches.blocks --corner tt`, whose tuning, kicks and ramp parts
sign-off runs unchanged. The loop runs show lock by injection; in 50 reference
cycles the tracking loop moves vctl by about 1 mV, so they do not show that
tracking centres the free-running frequency (see `signoff/pending`,
`tracking_direction`). The model's figures (jitter, lock time, edge settling,
model agreement) are not made yet and stay pending.

## Commands

The typical lock transient, both lock states, with its plot `doc/lock_transient.png`:

    make lock-plot

The tests and the sign-off of every configuration in `signoff/`, then the pending
list (this is what `.ci/run` calls):

    make check

`make tuning-plot` runs the ring's band table at typical and writes
`doc/ring_tuning.png`, and `make behavioural` runs the loop on behavioural blocks.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (with its
OSDI models), Python 3.11 with the packages of `requirements.txt`, GNU make, and
`signoff`, the sign-off command. `signoff run signoff/drynx.toml` judges every
row of the specification; its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## CPU time

Measured by the runs themselves (`cpu_s` lines, user time of ngspice), on this
project's 8-core machine with other runs beside them:

| run | CPU time |
|---|---|
| `make lock-plot`, loop at tt, state a, 339 ns (50 reference cycles) | 3844 s |
| `make lock-plot`, loop at tt, state b, 339 ns | 3875 s |
| `make tuning-plot`, 32 bands at tt | 1694 s |
| `blocks` bench at tt, in `signoff run` beside the other benches | 6082 s |

The whole transistor loop costs about 11 s of CPU a simulated nanosecond, one
thread, 8 ps steps (50 a ring cycle). Its two runs at one corner take about 128
minutes of CPU, over the specification's 30 minutes a corner, and the 1.5 us
settling run of the plan would take about 4.6 hours a state. The specification's
two-run scheme (a settling run on behavioural oscillator and dividers, then ten
reference cycles on transistors started in lock) is therefore the next step; it
is not built, and `signoff/pending` lists it. `signoff run` runs every bench at
every corner side by side, so the whole check takes about as long as its longest
run, the loop at one corner. The clean-clone run of `.ci/run` took 111 minutes;
the loop at fast was stopped there by its 110-minute time-out, a failure that
`signoff/pending` lists.

## Layout of the repository

| folder | contents |
|---|---|
| `blocks/` | one subcircuit a file, and `drynx.spice`, the top level |
| `benches/` | ngspice decks, their Python drivers, and the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code |
| `doc/` | the design review table, failure notes and plots |
