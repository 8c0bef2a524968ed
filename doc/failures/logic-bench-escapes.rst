Logic faults that passed the logic bench
========================================

The design review names the faults of ten hidden mutants of the logic, eight of
which passed the logic bench (review of the fourth transistor build, row F7). We wrote each as a patch of ``rtl/drynx_ctrl.sv`` (the pw and dly holds
as two) and ran the whole bench of commit e3f2425 on a copy of the working tree
with each patch applied. Nine passed it. The tenth, which reads the older
decision's polarity for both decisions of a clk75 pair, missed one totals check
in ``loss_and_recovery`` and nothing else.

The bench had these holes. Every case started from reset and judged the first
attempt alone, so nothing left over from an earlier ACQ or CAL could show. pw and
dly were written only in BIAS or LOCK, no register was read while CAL ran, no
decision map split a step's readings or put the other state on the final check's
last reading, and no band target lay at the tolerance. The polarity rule was
tested through a knock of the ring's phase, whose misread pulses were not placed
on a chosen decision of a pair.

The logic itself was right on each point, so only the bench changed. The new
cases re-enable after a lock and after a FAIL, repeat the attempt's counts after
every retry, write pw and the dly override in CAL and TRACK, read the calibration
register at every clk75 edge of CAL, misread one pulse on either decision of a
pair in TRACK and in LOCK, put a band target exactly 3 counts from 128 and one
count beyond, and give CAL maps with half of a step early and with the other
state on the check's first, eighth and ninth reading. The whole bench on the
same patched copies (the working tree on top of commit e3f2425, Icarus on the
bench's plant) failed on every patch.

| patch | fault | failed checks, cases |
|---|---|---|
| ``logic_polarity_one_slot`` | older decision's polarity read for both | 8, in polarity_slots, writes_while_injecting and loss_and_recovery |
| ``logic_cal_restarts_kept`` | CAL's restart count never cleared | 1, in reenable_after_fail (CAL 30 reference cycles for the model's 60) |
| ``logic_acq_near_run_kept`` | ACQ's entry keeps near_run | 6, in every retry and re-enable (ACQ 434 reference cycles for 562) |
| ``logic_pw_held_in_lock_only`` | pw held in LOCK only | 1, in writes_while_injecting (pw moved on 779 injected cycles) |
| ``logic_dly_held_in_lock_only`` | dly held in LOCK only | 1, in writes_while_injecting (dly moved on 553 cycles of TRACK and LOCK) |
| ``logic_dly_override_after_cal_ignored`` | the dly override ignored once CAL found a code | 3, in writes_while_injecting (the retry ran CAL) |
| ``logic_cal_register_trial_code`` | the calibration register shows the trial code in CAL | 2, in reenable_after_lock |
| ``logic_cal_half_is_hit`` | a step of exactly half early reads a hit | 2, in cal_maps (code 29 for 30, and 30 for 33) |
| ``logic_check_registered_flag`` | the final check reads the registered other-state flag | 1, in cal_maps (code 30 found where the model fails) |
| ``logic_band_tolerance_strict`` | a band exactly at the tolerance fails | 3, in band_tolerance (FAIL from BAND) |

The first two patches are kept in ``tests/faults/`` and run by the fault tests.
The other eight are not kept in the tree.
