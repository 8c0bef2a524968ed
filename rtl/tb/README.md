# Logic bench

The logic bench runs `rtl/drynx_ctrl.sv` in Icarus Verilog under cocotb, with a
Python plant in place of the analog blocks. At every injection pulse the plant
reads the logic's controls (band, sel34, preset, pfd_en, inj_en, trk_en,
trk_coarse, coarse_steps) and answers with the ring's next reference cycle:
div_clk edges from the ring's phase, the sampler's early_level and polarity,
and the CMOS speed reading on cmos_probe. The clocks are driven by the plant
too, with clk75 rising on every second ref_clk edge.

Run it from the project root:

    .venv/bin/python -B -m rtl.tb.run

It builds with iverilog, runs every case in one simulation and prints one line
a case, then `failures`, `cal_fail_flagged`, `reset_unknowns` and `cpu_s` (its own
CPU time and that of iverilog and vvp). Everything it
writes goes to `$SIGNOFF_DIR/logic/` (or `runs/logic/` without it), including
`simulation.log` and one JSON record a case with its checks and the sequencer's
state changes. It exits with 2 when iverilog, vvp or cocotb cannot run, and
with 1 when a case leaves no record. A failed check is counted, not fatal.

## Plant

The ring's phase at the pulse follows the model's cycle map (`step` of
`model/cycle_map.py`), so the plant holds no second copy of it. Between pulses
the phase runs at the ring's frequency and div_clk toggles every N/2 ring
cycles. The rest is first order:

| part | plant |
|---|---|
| band table | 3.1 GHz at band 0, 3.2% lower each band, 470 MHz/V over vctl 0.3 to 0.9 V |
| correction | two lock states half a ring cycle apart, stable zeros at 0.2 (beta 1.51) and 0.7 (beta 1.01), range about +-0.8% at N = 16 |
| ACQ | vctl pulled towards N f_ref with a time constant of 24 reference cycles, leaving a 0.1% residual |
| hand-over | phase at the first pulse set to 0.3 ring cycles (0.8 for the second state) |
| tracking | 10 ppm of the ring's frequency a decision on vc1 (coarse_steps times that with trk_coarse), vctl following vc1 with a lag of 6.4 reference cycles |
| sampler | timing latch split at the stable zero, polarity latch a quarter cycle away, decision their exclusive or, 0.36 degrees rms of seeded noise |
| harmonic | the pulses hold the ring at the harmonic of the reference nearest its frequency, so a ring at 17/16 is held at N + 1 while div_clk still divides by N |

Lock of the plant itself is injection on and alive, the offset from the held
harmonic inside the locking range and the phase at the pulse within 0.1 cycles
over 16 pulses. The logic's lock output may lag it by at most 32 reference
cycles. The locking range at each harmonic comes from the model's range at
N = 16, since its edges are levels of the correction.

## Cases

Every case checks, over its whole run, that the PFD and injection are never on
together, preset and PFD never together, and no output is unknown. It also
checks the lock rules pulse by pulse:

- Lock rises 256 reference cycles or more after inj_en rose and after the last
  polarity change that the plant gave.
- At every clk75 edge the decision totals (the design's early and late
  registers, read at every pulse) step by the decisions of the two pulses four
  and five reference edges back. The 16 pulses after inj_en rises, a pulse whose
  polarity changed and the 16 after it, and pulses without injection add
  nothing. Leaving TRACK or LOCK, the rules may drop the decisions still on
  their way.

| case | stimulus | checks |
|---|---|---|
| reset | reset held 12 reference cycles and released, addr and we at 0, div_clk running, the other data inputs floating, no enable written | over 48 cycles, at both ref_clk edges: no unknown bit on any output, on state or on enable, and state OFF and enable 0 |
| lock_2g4, lock_1g8 | cold start in each mode | lock within 20 us, closest band, sel34, pw and dly from the table, offset at lock under 0.1%, held 1500 cycles, status and count registers, every decision counted pulse by pulse |
| impossible_calibration | bands at 0.74 of the table, none near 2.4 GHz | cal_fail, never locked, injection never on, cleared by re-enable |
| dead_injection | no injection after an ACQ that left the ring 0.3% fast | never locked, three tracking attempts, FAIL |
| dead_pump | tracking pump without effect | never locked, three tracking attempts, FAIL |
| second_state | hand-over in the basin of the weaker state | lock held with polarity 1 |
| handover_low, handover_high | hand-over 0.5% below and above | coarse tracking used, lock, offset under 0.1% |
| step_in_lock | 0.3% free-running step in LOCK, CMOS reading moved from 4 to 5 | lock held 3000 cycles, offset back under 0.05%, pw and dly re-read |
| loss_and_recovery | 2% free-running step in LOCK, outside the range | lock drops, lol, new search finds the new band, lock again, lol cleared by its write |
| reference_stops | reference and clk75 stopped for 2 us in LOCK | lock cleared within 24 div_clk cycles, with the clocks stopped lol 1 and the BAND controls, then a new search and lock |
| dead_pfd | the PFD cannot pull and the chosen band counts 130 | ACQ times out to FAIL, injection never on |
| same_sign_limit | in LOCK the pump dies and a 0.3% step follows | lock dropped after 512 to 600 same-sign decisions while the ring is still injection locked, lol |
| band_override | band override set to 8 | no other band presented, lock |
| band_edge_0, band_edge_31 | 2.4 GHz 0.6% above band 0, 1.8 GHz 0.6% below band 31 | the edge band chosen, lock |
| harmonic_track | the ring at 17/16 of its frequency from the start of TRACK, held at N + 1 | count register 136 +- 1 within two count windows, lock never rises, TRACK times out to LOL |
| harmonic_lock | the ring moved to 17/16 of its frequency in LOCK, held at N + 1 with its polarity unchanged | lock drops within two count windows, lol |
| state_change_in_track | 100 reference cycles into TRACK the ring's phase moves half a cycle, into the second lock state | polarity changes at once, lock in the same TRACK, held in the second state for 500 cycles |

## Register port

The port is synchronous to clk75 (addr, wdata, we, rdata); rdata follows addr
one clk75 cycle later.

| address | register | bits |
|---|---|---|
| 0x00 | control | 0 enable, 1 mode (1 for 2.4 GHz), 2 phase buffers, 3 band override, 8:4 override band |
| 0x01 | pump | 3:0 coarse step in fine steps (8 after reset) |
| 0x02 | status | 2:0 state, 7:3 band, 8 lock, 9 lol (write 1 to clear), 10 cal_fail, 12:11 retries, 15:13 CMOS reading |
| 0x03 | count | 9:0 last count of div_clk over 128 reference cycles |
| 0x04, 0x05 | decisions | early and late decisions taken into the lock rules, 16-bit totals |
| 0x10 to 0x1f | pw and dly table | entry {mode, reading}: 9:8 pw, 6:0 dly |

The table starts with pw 1 (2.4 GHz) and 2 (1.8 GHz) at readings 3 to 5, one
code more at 0 to 2 and one less at 6 and 7, and dly 64 in every entry.

## Results

The run of `.venv/bin/python -B -m rtl.tb.run` on commit 92c7b8f passed all 20
cases: failures = 0, cal_fail_flagged = 1, reset_unknowns = 0, cpu_s =
61.4, with 60.6 s of wall time on the 8-core machine while other jobs kept its
load near 8. The bench and logic of commit 24455c4, with 17 cases, took 59.8 s
of wall time and 59.3 s of CPU in the run that followed. The cold starts locked
13.27 us after enable in both modes, 260 reference cycles after inj_en, against
the plant above, so the figure is a bench figure, not the model's lock time.

On the logic of commit 24455c4, the new bench gave failures = 28 in 16
cases: decisions of pulses without injection entered the rules, and lock rose
254 reference cycles after inj_en (`doc/failures/logic-ignore-window-start.rst`).

## Planted faults

Each patch in `tests/faults/` plants one fault of the logic.
`tests/test_logic_faults.py` copies `rtl/` and `model/` into a temporary folder
for each of the first five, applies the patch with `patch -p1` (an offset or
fuzz fails the test), runs the bench there, five at a time, and expects failures
or reset_unknowns above 0 with a miss in the case named in the test. A patch that
the bench passes stays in that test as a listed miss, marked `xfail`, and in the
table below. None is at present.

| patch | fault | bench on a patched copy |
|---|---|---|
| `logic_track_no_count` | TRACK declares lock without the count | 3 failed checks, all in harmonic_track: lock rises at N + 1, TRACK leaves for LOCK instead of timing out |
| `logic_lock_no_count` | LOCK keeps lock whatever the count | 2 failed checks, in harmonic_lock: lock does not drop within two count windows, no lol |
| `logic_polarity_rule_halved` | polarity unchanged for 128 reference cycles instead of 256 | 14 failed checks, one in each locking case: lock rises 132 reference cycles after inj_en in lock_2g4 |
| `logic_no_ignore_window` | no ignore window | 17 failed checks, one in each case that reaches TRACK: the decision totals take the first pulses after inj_en |
| `logic_enable_no_reset` | enable without a reset value | reset_unknowns = 160 in the reset case, from its first cycle; also 8 unknown output bits in lock_2g4 and a band other than the override presented in band_override |
| `logic_watchdog_synchronous` | watchdog's hold through its clk75 synchroniser only | 3 failed checks, all in reference_stops: lock stays 1 and injection stays on while the reference is stopped |

The figures come from the run of `make test` on commit 92c7b8f (the last row
from a bench run by hand on a patched copy of it). That pytest took 217 s of wall
time for the five runs with the machine's other jobs beside it.
