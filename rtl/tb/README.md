# Logic bench

The logic bench runs `rtl/drynx_ctrl.sv` in Icarus Verilog under cocotb, with a
Python plant in place of the analog blocks. At every injection pulse the plant
reads the logic's controls (band, sel34, preset, pfd_en, inj_en, trk_en,
trk_coarse, coarse_steps, dly) and answers with the ring's next reference cycle:
div_clk edges from the ring's phase, and the sampler's early_level and polarity.
The clocks are driven by the plant too, with clk75 rising on every second ref_clk
edge.

Run it from the project root:

    .venv/bin/python -B -m rtl.tb.run

It builds with iverilog, runs every case in one simulation and prints one line
a case, then `failures`, `cal_fail_flagged`, `reset_unknowns` and `cpu_s` (its own
CPU time and that of iverilog and vvp). `--case NAME`, repeated as needed, runs
those cases alone, and the two figures of cases not run are left out. Everything
it writes goes to `$SIGNOFF_DIR/logic/` (or `runs/logic/` without it), including
`simulation.log` and one JSON record a case with its checks and the sequencer's
state changes. It exits with 2 when iverilog, vvp or cocotb cannot run, and
with 1 when a case leaves no record. A failed check is counted, not fatal.

## Calibration in the logic

CAL follows ACQ, which leaves on two counts of 128 +- 1 in a row and then keeps the
PFD on for 2 us. In CAL the PFD and the tracking pump are off, so vctl and vc1 hold
and the ring free-runs at N f_ref under injection. The first 16 injected decisions
are ignored. dly then steps up from code 0 in steps of 16 codes (112 is followed by
127) to the first code that reads a hit, and is bisected between that code and the
coarse code below it. A final check reads the code that the bisection ends on.

| step | decisions counted | reading |
|---|---|---|
| coarse | 8 | a hit when more than half are early with the polarity of the timed state (0) |
| bisection | 32 | the same |
| final check | 8 | a miss when any decision reads the other state's polarity |

Each decision carries a tag of the code it was made at, and the tag changes with
every new code, step or attempt, so the decisions still on their way through the
front end after a change are dropped. A step therefore takes 2 (3 + ceil((k - 1) /
2)) reference cycles for k decisions, with the 16 ignored ones added to the first
step of an attempt: 224 reference cycles (1.49 us) for a turn near code 30, and at
most 308 (2.05 us), for a turn above code 119.

A hit at code 0 (the turn lies below the trim), no hit up to code 127, or a
decision of the other state at the final check is a miss. The first miss restarts
CAL from its ignored decisions, and the second ends in FAIL, so CAL never hands
TRACK a code that the trim has not bracketed. The code found goes to the
calibration register, and dly holds it until the next CAL. While CAL runs the
register still shows the code of the last CAL that found one, never a code on
trial. With the dly override enabled, ACQ hands over to TRACK at the override's
code and CAL is skipped. pw and dly change only while injection is off, apart from
CAL's own codes, so a register write in CAL, TRACK or LOCK takes effect when
injection ends, and an override written after CAL is taken at the next attempt.
A step reads a hit only when more than half of its decisions are early, so a step
that reads exactly half early (a turn right at its code) reads no hit.

A ring in a second lock state half a cycle from the timed one reads the other
polarity at every code and the same decision, since both latches' inputs invert.
At slow, where the trim spans a whole ring period, that state's own turn lies
inside it (code 88) and reads the timed polarity, so CAL calibrates to it and
cannot tell it from the timed state; at tt it lies at code 127, the top of the
trim, with the same result. At fast and at 1.8 GHz no code up to 127 brackets it
and CAL ends in FAIL. One stable zero, which the kicks bench gates, is what excludes
such a state; the final check catches a ring that changes state during CAL.

In TRACK and LOCK the first 16 injected decisions that reach the rules are
ignored. After them a decision of the other state's polarity is loss of lock,
whichever of the two decisions of a clk75 pair it is, because past the correction
curve's wrap the tracking loop has a second rest with the polarity inverted and
alternating decisions, where the count still reads 128. LOCK needs 256 injected
decisions since the rules began with TRACK, four sign changes in the last 64
counted decisions and a count of 128 +- 1.

The phase buffers are enabled (buf_en, with the control register's bit 2) from
BAND to LOL, so that the ring carries the same load in every state that counts,
calibrates or tracks, and are off in OFF, BIAS and FAIL and while the watchdog's
hold acts. Like every decoded control, buf_en follows the state one clk75 cycle
late.

## Plant

The ring's phase at the pulse follows the per-pulse correction c(phi) of the
model, and between pulses the phase runs at the ring's frequency and div_clk
toggles every N/2 ring cycles. The rest is first order:

| part | plant |
|---|---|
| band table | 3.1 GHz at band 0, 3.2% lower each band, 470 MHz/V over vctl 0.3 to 0.9 V |
| correction | one stable zero at 0.2 cycles; unfolded, c falls with slope -beta from 0.315 cycles (113 degrees) 0.3 cycles before the zero to its turn a whole cycle later, so the branch ends at the wrap (-0.5) and the 1:1 lock runs on past it; locking range -3.03% to +1.97% at tt |
| second state | for the cases that need one: two stable zeros half a cycle apart (beta 1.51 and 1.01) |
| ACQ | a type-II loop: vctl follows the PFD with a time constant of 24 reference cycles, vc1 with the slow pole of 90 (0.6 us, R1 C1), and the ring runs on vc1 once the PFD is off |
| hand-over | phase at the first injected pulse set to 0.3 ring cycles; a hand-over error steps the free-running frequency when tracking starts |
| tracking | 10 ppm of the ring's frequency a decision on vc1 (coarse_steps times that with trk_coarse), vctl following vc1 with a lag of 6.4 reference cycles |
| sampler | the trim below: timing latch and polarity latch against the dly code, decision their exclusive or, repeating every half period of delay; 0.36 degrees rms of seeded noise |
| harmonic | the pulses keep the ring at the harmonic they held while a shift within 0.75 cycles of the wrap gives it, else at the nearest one, so a ring at 17/16 is held at N + 1 while div_clk still divides by N |
| aligned count | in `acq_counts` only: the PFD moves div_clk's rising edge onto the reference edge, at most 3% of a cycle a cycle, 5 ps early or late at random (seeded), so ACQ's counts are 128 + e(k+1) - e(k) with e in {0, 1} |
| misread | for the cases that need one: the polarity latch reads the other state on a chosen pulse, and the decision turns over with it |
| decision maps | in `cal_maps`: readings by code alone, or with the readings at one code alternating early and late (every step there reads exactly half early), or with the n-th reading of every run at one code in the other state |

The trim at each corner, with the ring at its timed zero:

| corner | trim step | timing decision turns early | polarity of the timed state up to | beta |
|---|---|---|---|---|
| tt, 2.4 GHz | 2.15 ps | between codes 29 and 30 | code 76 | 1.05 |
| slow, 2.4 GHz | 3.34 ps | between codes 25 and 26 | code 52 | 0.92 |
| fast, 2.4 GHz | 1.32 ps | between codes 31 and 32 | code 112 | 0.96 |
| tt, 1.8 GHz | 2.15 ps | between codes 46 and 47 | code 98 | 1.05 |

The turns are those of the whole transistor deck locked at f0 = N f_ref (design
review, third transistor build, row D10) and the betas those of the kicks scans
that the project README gives. The trim steps are the plant's figures for the
refbuf's trim, taken as given.

Lock of the plant itself is injection on and alive, the phase at the pulse on the
timed zero's branch, the offset from the held harmonic inside its locking range
and the phase within 0.1 cycles over 16 pulses. The logic's lock output may lag it
by at most 32 reference cycles.

## Cases

Every case checks, over its whole run, that the PFD and injection are never on
together, preset and PFD never together, and no output is unknown. It also
checks the lock rules pulse by pulse:

- Lock rises 256 reference cycles or more after TRACK began.
- At every clk75 edge the decision totals (the design's early and late
  registers, read at every pulse) step by the decisions of the two pulses four
  and five reference edges back. The rules start with the pulse three before
  TRACK's first; the first 16 injected pulses from there, pulses of the other
  state's polarity and pulses without injection add nothing. Leaving TRACK or
  LOCK, the rules may drop the decisions still on their way.

Every case that locks from cold also checks the sequence against the model's
counts of the logic (`model/startup.py`, `model/calibration.py`): BIAS 150
reference cycles (1 us), BAND 7 counts of 164, ACQ 562 (its first two windows and
2 us), CAL as long as the model's search on the plant's noiseless readings, lock
within 20 us of enable, the closest band, pw at the mode's default, dly on the
first code above the turn, the free-running error within 100 ppm at CAL's entry
and within 0.1% at lock. Without the band override it also checks that buf_en is
low before BAND and high from BAND's first clk75 cycle through lock. The cases
with a re-enable or a retry check the same counts for the new attempt (a retry
from LOL has no BIAS).

| case | stimulus | checks |
|---|---|---|
| reset | both clocks low for 5 ns with rst_n low, then reset held 12 reference cycles and released, addr and we at 0, div_clk running, the other data inputs floating, no enable written | before the first edge and over 48 cycles at both ref_clk edges: no unknown bit on any output, on state or on enable, and state OFF and enable 0 |
| lock_2g4, lock_1g8 | cold start in each mode at tt | lock held 1500 cycles, status, count and calibration registers, every decision counted pulse by pulse |
| lock_slow, lock_fast | cold start with the slow and the fast corner's trim | CAL on codes 26 and 32, lock held 500 cycles |
| impossible_calibration | bands at 0.74 of the table, none near 2.4 GHz | cal_fail, never locked, injection never on, cleared by re-enable |
| dead_injection | no injection after an ACQ that left the ring 0.3% fast | never locked, FAIL |
| dead_pump | tracking pump without effect, the ring 0.1% off once tracking starts | never locked, three tracking attempts, FAIL |
| second_state | at fast, the ring sits in a second lock state half a cycle from the timed one through CAL | no code up to 127 brackets the turn: one restart, FAIL, never tracked, CAL as long as the model's search |
| hop_in_cal | at fast, the ring hops into that state at the first bisection step | the final check reads the other state: one restart, then FAIL as above |
| turn_below_trim | the timing decision reads early at code 0 in the timed state | one restart, FAIL, never tracked |
| handover_low, handover_high | the free-running frequency steps 0.5% low and high as tracking starts | coarse tracking used, lock |
| dithering_in_lock | in LOCK 3.6 degrees rms of sampler noise, a 0.3% free-running step, both pw fields and the dly override's value written | lock held 3000 cycles, offset back under 0.05%, pw and dly unchanged on every cycle of LOCK |
| loss_and_recovery | 2% free-running step in LOCK, outside the pull range | lock drops, lol, new search finds the new band with the counts of a first attempt, buffers on through LOL and the retry, lock again, lol cleared by its write |
| reference_stops | reference and clk75 stopped for 2 us in LOCK | lock cleared within 24 div_clk cycles, with the clocks stopped lol 1 and the BAND controls, then a new search and lock |
| dead_pfd | the PFD cannot pull and the chosen band counts 130 | ACQ times out to FAIL, injection never on |
| same_sign_limit | in LOCK the pump dies and a 0.3% step follows | lock dropped after 512 to 600 same-sign decisions while the ring is still injection locked, lol |
| band_override | band override set to 8 | no other band presented, lock |
| dly_override | dly override enabled at code 30 | CAL skipped, dly at 30 throughout, lock |
| band_edge_0, band_edge_31 | 2.4 GHz 0.6% above band 0, 1.8 GHz 0.6% below band 31 | the edge band chosen after 6 counts, lock |
| acq_counts | aligned count as in the plant table, seed 3 | a count other than 128 among ACQ's first two, ACQ leaves after them, lock |
| acq_slow_pole | the preset leaves the ring 1.5% fast | free-running error at CAL's entry within 100 ppm, CAL on the turn, lock |
| harmonic_track | the ring at 17/16 of its frequency from the start of TRACK, held at N + 1 | count register 136 +- 1 within two count windows, lock never rises, TRACK times out to LOL |
| harmonic_lock | the ring moved to 17/16 of its frequency in LOCK, held at N + 1 with its polarity unchanged | lock drops within two count windows, lol |
| wrap_in_track | as TRACK begins, the ring moves past the wrap to the tracking loop's second rest | the other state's polarity on every injected pulse after the move, LOL within 24 reference cycles, lock never rises |
| wrap_in_lock | the same move in LOCK | lock drops within 8 reference cycles, lol |
| polarity_change_in_lock | in LOCK the ring's phase is knocked half a cycle and the pulses bring it back | the other polarity read on one or two pulses, lock drops within 8 reference cycles, lol |
| reenable_after_lock | enable low and high again in LOCK; the calibration register read at every clk75 edge of both CALs | the whole sequence again with the counts of a first attempt, lock again; in CAL the register shows code 0 and then the first CAL's code, not valid, at every trial code |
| reenable_after_fail | the turn below the trim, FAIL, then a re-enable with the buffers' bit clear | CAL restarts once again before FAIL, in the model's cycles; BIAS, BAND and ACQ with the counts of a first attempt; buf_en low in FAIL and never high with its bit clear |
| writes_while_injecting | pw written in CAL, pw and the dly override (code 31) in TRACK's first cycles, then a misread in LOCK | pw at its default and dly at CAL's code on every injected cycle; both take the written values as injection ends; the retry skips CAL, locks at code 31, and the calibration register keeps code 30 |
| polarity_slots | a misread on an even pulse (the newer decision of a clk75 pair) and on an odd one (the older), in TRACK 40 cycles after its start and in LOCK 300 cycles after lock | each ends TRACK or LOCK in LOL within 8 reference cycles; each retry with the counts of a first attempt; lock after the last |
| band_tolerance | 2.4 GHz 2.4% above the middle of band 0, which counts 125; then, re-enabled, 3.2% above it (124) | band 0 at the tolerance chosen after 6 counts and lock; one count beyond, FAIL from BAND with injection never on |
| cal_maps | fourteen decision maps (the four corners, the second state at slow and at fast, the turn below the trim, first early codes 1 and 127; at tt half of the bisection step at code 29 early, half of the coarse step at code 32 early, and the other state on the final check's first, eighth and ninth reading), band override 8 | CAL ends as `model/calibration.py` does on the same map: the same code or FAIL, in the same number of cycles |

`tests/test_logic_calibration.py` runs `cal_maps` alone as a test.

## Register port

The port is synchronous to clk75 (addr, wdata, we, rdata); rdata follows addr
one clk75 cycle later. The state codes are OFF 0, BIAS 1, BAND 2, ACQ 3, CAL 4,
TRACK 5, LOCK 6, LOL 7 and FAIL 8.

| address | register | bits |
|---|---|---|
| 0x00 | control | 0 enable, 1 mode (1 for 2.4 GHz), 2 phase buffers (on from BAND to LOL), 3 band override, 8:4 override band |
| 0x01 | pump | 3:0 coarse step in fine steps (8 after reset) |
| 0x02 | status | 3:0 state, 8:4 band, 9 lock, 10 lol (write 1 to clear), 11 cal_fail, 13:12 retries |
| 0x03 | count | 9:0 last count of div_clk over 128 reference cycles |
| 0x04, 0x05 | decisions | early and late decisions taken into the lock rules, 16-bit totals |
| 0x06 | pw | 1:0 pw at 2.4 GHz (1 after reset), 5:4 pw at 1.8 GHz (2 after reset) |
| 0x07 | dly override | 6:0 code, 7 enable, which skips CAL |
| 0x08 | calibration | 6:0 dly found by the last CAL, 7 set once a CAL has found its code since enable, 9:8 restarts of the last CAL |

The pw defaults are `PW_DEFAULT_2G4` and `PW_DEFAULT_1G8` of the RTL, which a test
ties to `model/startup.py`.

## Results

The run of `.venv/bin/python -B -m rtl.tb.run` on the working tree on top of
commit e3f2425 passed all 35 cases: failures = 0, cal_fail_flagged = 1,
reset_unknowns = 0, cpu_s = 37.0, with 36.3 s of wall time on the 8-core machine
while other benches ran beside it. The cold starts locked 15.63 us after enable at
2.4 GHz at every corner's trim and 15.73 us at 1.8 GHz, 256 reference cycles after
TRACK began; these are figures of the bench's plant, not the model's lock time. CAL
took 224 reference cycles at 2.4 GHz (codes 0, 16 and 32, four bisection steps and
the check) and 238 at 1.8 GHz. The free-running error at CAL's entry was within
30 ppm in every case (28 ppm from the 1.5% preset of `acq_slow_pole`) except
`band_tolerance`, where ACQ pulls band 0 by 2.4% and leaves -44 ppm. Every retry
and re-enable took the counts of a first attempt, and buf_en was high from BAND's
first clk75 cycle through lock in every cold start.

The same bench on the logic of commit e3f2425, which enabled the buffers in TRACK
and LOCK only, gave failures = 21 in 19 cases, every one a buffer check (in
`lock_2g4` buf_en was low on 1934 cycles from BAND to lock).

On the logic of commit 9243b9a the band search took 8 counts, 1312 reference
cycles (`doc/failures/logic-band-search-eight-counts.rst`), and the reset case of
that bench passed with `coarse_flag` out of the reset list
(`doc/failures/logic-reset-before-first-edge.rst`).

## Planted faults

Each patch in `tests/faults/` plants one fault of the logic.
`tests/test_logic_faults.py` copies `rtl/` and `model/` into a temporary folder
for each, applies the patch with `patch -p1` (an offset or fuzz fails the test),
runs the cases named for it there, three at a time, and expects failures or
reset_unknowns above 0 with a miss in each named case. A patch that the bench
passes stays in that test as a listed miss, marked `xfail`, and in the table
below. None is at present.

| patch | fault | cases named in the test | whole bench on a patched copy |
|---|---|---|---|
| `logic_track_no_count` | TRACK declares lock without the count | harmonic_track | 2 failed checks, in harmonic_track: lock rises at N + 1, TRACK leaves for LOCK instead of timing out |
| `logic_lock_no_count` | LOCK keeps lock whatever the count | harmonic_lock | 2 failed checks, in harmonic_lock: lock does not drop within two count windows, no lol |
| `logic_polarity_rule_halved` | lock after 128 reference cycles of TRACK instead of 256 | lock_2g4 | 19 failed checks, one in each case that locks |
| `logic_no_ignore_window` | no ignore window, in TRACK or in CAL | lock_2g4 | 52 failed checks in 26 cases: the totals take the first decisions of TRACK, and CAL counts its first decisions too |
| `logic_enable_no_reset` | enable without a reset value | reset | reset_unknowns = 161 from before the first edge; also 8 unknown output bits in lock_2g4 and a band other than the override presented in band_override |
| `logic_watchdog_synchronous` | watchdog's hold through its clk75 synchroniser only | reference_stops | 3 failed checks, in reference_stops: lock stays 1 and injection stays on while the reference is stopped |
| `logic_bias_short` | BIAS cut to 22 clk75 cycles, 0.29 us | lock_2g4 | 19 failed checks, BIAS's length in each case that locks |
| `logic_coarse_flag_no_reset` | `coarse_flag` out of the sequencer's reset list | reset | reset_unknowns = 33 from before the first edge, in the reset case alone |
| `logic_cal_no_coarse` | CAL bisects the whole trim from code 63, with no coarse steps | lock_slow | 40 failed checks in 22 cases: CAL ends on code 127 at slow, and takes 296 reference cycles where the model's search takes 224 |
| `logic_cal_no_bisection` | CAL ends on the first coarse hit | lock_2g4 | 50 failed checks in 20 cases: dly 32 for 30 at tt, 32 for 26 at slow, 48 for 47 at 1.8 GHz |
| `logic_cal_no_final_check` | the final check passes whatever polarity it reads | hop_in_cal | 4 failed checks, in hop_in_cal: CAL ends on code 32 with the ring in the second state, TRACK follows and the case ends in no FAIL |
| `logic_cal_restart_forever` | CAL restarts after every miss | second_state | 10 failed checks in second_state, hop_in_cal, turn_below_trim and cal_maps: no FAIL within 20 us |
| `logic_acq_exact_count` | ACQ needs two counts of exactly 128 | acq_counts | 16 failed checks in 15 cases: ACQ lasts 690 to 1330 reference cycles where a count of 127 or 129 came first |
| `logic_acq_no_hold` | ACQ leaves one clk75 cycle after its counts, without the 2 us | acq_slow_pole | 54 failed checks in 19 cases: ACQ 264 reference cycles, and in acq_slow_pole 794 ppm held at CAL's entry and CAL on code 28 for 30 |
| `logic_other_state_taken` | the rules take the other state's polarity as the timed one, in TRACK and LOCK | wrap_in_track | 21 failed checks in 5 cases: lock at the second rest past the wrap, in wrap_in_track after a 2% step in loss_and_recovery and with dead injection |
| `logic_lock_polarity_ignored` | LOCK does not drop lock on the other state's polarity | wrap_in_lock, polarity_change_in_lock | 9 failed checks, in those two cases and in loss_and_recovery: lock does not drop |
| `logic_polarity_one_slot` | the rules read the older decision's polarity for both decisions of a pair, in TRACK and LOCK | polarity_slots | 8 failed checks in 3 cases: TRACK goes on to LOCK past a misread newer decision, a misread in LOCK keeps lock in writes_while_injecting, and the totals take the misread decision in those two and in loss_and_recovery |
| `logic_cal_restarts_kept` | CAL's restart count is never cleared | reenable_after_fail | 1 failed check, in reenable_after_fail: after the re-enable CAL ends in FAIL at its first miss, 30 reference cycles where the model's search takes 60 |

The figures of the last column come from one run of the whole bench a patch on a
copy of commit 1b774e1, made by hand, and for the last two patches on a copy of
the working tree on top of commit e3f2425. `.venv/bin/python -m pytest -q
tests/test_logic_faults.py`, which runs the named cases only, passed all 39 of its
tests on that working tree.
