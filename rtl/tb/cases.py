"""Self-checking cases of drynx_ctrl, closed around the plant."""

import cocotb
from cocotb.triggers import Timer

from model import calibration, startup
from rtl.tb.bench import (ADDR_CALIBRATION, ADDR_CONTROL, ADDR_COUNT, ADDR_DLY, ADDR_EARLY, ADDR_LATE, ADDR_PW,
                          ADDR_STATUS, DECISION_LATENCY, OUTPUTS, Bench, calibration_fields, control_word, dly_word,
                          pw_word, status_fields, unknown_bits)
from rtl.tb.plant import (CORNERS, POLARITY_TIMED, T_REF_PS, BandTable, Corner, Plant, misread_map, ratio,
                          split_map, two_state_curve)

US = 1e6 / T_REF_PS
LOCK_BUDGET = round(20 * US)
HOLD = 1500
RESET_CYCLES = 48
RESET_RELEASE = 12
# both clocks held low with rst_n asserted before their first edge
RESET_QUIET_PS = 5000
COUNT_WINDOW = 128
HARMONIC = 17 / 16
CENTRED = 1e-3
# the free-running error that ACQ may leave at CAL's entry
HELD_ERROR = 100e-6
# a polarity reading of the other state reaches the sequencer within this many pulses
POLARITY_LATENCY = 8
TIMEOUT = {"timeout_time": 2, "timeout_unit": "ms"}
# Every decoded control follows the state one clk75 cycle late.
DECODE_CYCLES = 2
# reference cycles into TRACK before a misread, past the rules' 16 ignored decisions
TRACK_SETTLE = 40
BELOW_TRIM = Corner("below the trim", 2.15, 1.05, {16: (-3.5, 43.5)})
PW_DEFAULT = {1: startup.PW_DEFAULT_2G4, 0: startup.PW_DEFAULT_1G8}


def corner_map(corner, n, shift=0.0):
    """The plant's noiseless readings against the code, (early, timed), with the ring at its
    timed zero moved by shift cycles."""
    def reading(code):
        early, polarity = corner.reading(0.2 + shift, 0.2, code, n)
        return early, int(polarity == POLARITY_TIMED)
    return reading


def state_runs(bench, name):
    """(first cycle, length) of each run of samples in the named state."""
    runs, first, last = [], None, None
    for sample in bench.samples:
        if sample.state == name:
            if first is None:
                first = sample.cycle
            last = sample.cycle
        elif first is not None:
            runs.append((first, last - first + 1))
            first = None
    if first is not None:
        runs.append((first, last - first + 1))
    return runs


def runs_after(bench, name, since):
    return [run for run in state_runs(bench, name) if run[0] >= since]


def sequence_checks(bench, search, band_counts=startup.BAND_COUNTS, override=False, since=0, bias=True, label=""):
    """The state lengths of the attempt that begins at cycle since against the model's counts
    of the logic; a retry from LOL has no BIAS."""
    if bias:
        runs = runs_after(bench, "BIAS", since)
        bench.check(f"{label}BIAS lasts 1 us counted", runs and runs[0][1] == startup.BIAS_CYCLES,
                    f"{runs[0][1] if runs else None} reference cycles, {startup.BIAS_CYCLES} wanted")
    counts = [s.count for s in bench.samples if s.cycle >= since and s.state == "BAND" and s.count is not None]
    band = runs_after(bench, "BAND", since)
    if not override:
        bench.check(f"{label}band search takes {band_counts} counts of {startup.BAND_COUNT_CYCLES} reference cycles",
                    len(counts) >= band_counts and band and band[0][1] == band_counts * startup.BAND_COUNT_CYCLES,
                    f"{band[0][1] if band else None} reference cycles, counts {counts[:band_counts]}")
    acq = runs_after(bench, "ACQ", since)
    acq_counts = [s.count for s in bench.samples if s.cycle >= since and s.state == "ACQ" and s.count is not None]
    bench.check(f"{label}ACQ leaves 2 us after its first two counts of 128 +- 1",
                acq and acq[0][1] == startup.ACQ_CYCLES and all(abs(c - 128) <= 1 for c in acq_counts[:2]),
                f"{acq[0][1] if acq else None} reference cycles, {startup.ACQ_CYCLES} wanted, counts {acq_counts[:3]}")
    if search is not None:
        cal = runs_after(bench, "CAL", since)
        bench.check(f"{label}CAL takes the cycles of the model's search", cal and cal[0][1] == search.cycles,
                    f"{cal[0][1] if cal else None} reference cycles, model {search.cycles}")


def buffer_checks(bench, since, until, label=""):
    """buf_en low before BAND and high from BAND's first clk75 cycle until cycle until, for an
    enable written just before cycle since."""
    band = bench.first(lambda s: s.state == "BAND", after=since)
    if band is None:
        bench.check(f"{label}buffers on from BAND", False, "no BAND")
        return
    on = band.cycle + DECODE_CYCLES
    early = [s.cycle for s in bench.samples if since <= s.cycle < band.cycle and s.outputs["buf_en"] == 1]
    bench.check(f"{label}buffers off until BAND", not early,
                f"{len(early)} cycles" + (f", first {early[0]}" if early else ""))
    off = [s.cycle for s in bench.samples if on <= s.cycle <= until and s.outputs["buf_en"] == 0]
    bench.check(f"{label}buffers on from BAND's first clk75 cycle through lock", not off,
                f"BAND from cycle {band.cycle}, {len(off)} cycles off" + (f", first {off[0]}" if off else ""))


def calibration_reads(bench):
    """A condition for run_until that never holds and reads the calibration register at every
    clk75 edge of CAL."""
    def read():
        if bench.samples[-1].state == "CAL" and not bench.operations and bench.pending_read is None:
            bench.read(ADDR_CALIBRATION)
        return False
    return read


def calibration_read_checks(bench, since, expected, label=""):
    """The calibration register read in CAL from cycle since shows the code and flag of the
    last CAL that ended, not the codes on trial."""
    samples = {s.cycle: s for s in bench.samples}
    during = [(cycle, calibration_fields(value)) for cycle, addr, value in bench.reads
              if addr == ADDR_CALIBRATION and cycle >= since and samples[cycle].state == "CAL"]
    trials = sorted({samples[cycle].outputs["dly"] for cycle, _ in during})
    wrong = [(cycle, fields) for cycle, fields in during
             if (fields["found"], fields["valid"]) != (expected["found"], expected["valid"])]
    bench.check(f"{label}calibration register in CAL shows the last code found, not the trial codes",
                len(during) > 20 and len(trials) > 3 and not wrong,
                f"{len(during)} reads at trial codes {trials}, expected {expected}"
                + (f", read {wrong[0][1]} at cycle {wrong[0][0]}" if wrong else ""))


async def lock_from_cold(bench, mode_2g4=1, band=None, band_override=None, band_counts=startup.BAND_COUNTS,
                         watch=False):
    """Enable, wait for lock and check what the logic chose on the way."""
    await bench.start(mode_2g4, band_override=band_override)
    return await lock_after_enable(bench, mode_2g4, band, band_override, band_counts, watch=watch)


async def lock_after_enable(bench, mode_2g4=1, band=None, band_override=None, band_counts=startup.BAND_COUNTS,
                            watch=False, label=""):
    """Wait for lock after an enable and check what the logic chose on the way; with watch,
    the calibration register is read at every clk75 edge of CAL."""
    since = bench.cycle
    reading = calibration_reads(bench) if watch else lambda: False
    taken = await bench.run_until(lambda: reading() or bench.samples[-1].outputs["lock"] == 1, LOCK_BUDGET)
    bench.check(f"{label}locks within 20 us of enable", taken is not None,
                "never" if taken is None else f"{taken / US:.2f} us")
    n = ratio(mode_2g4)
    search = calibration.run(corner_map(bench.plant.corner, n))
    sequence_checks(bench, search, band_counts, override=band_override is not None, since=since, label=label)
    if taken is None:
        return None
    sample = bench.samples[-1]
    if band_override is None:
        buffer_checks(bench, since, sample.cycle, label)
    expected = bench.plant.table.closest(n, bench.plant.scale) if band is None else band
    bench.check(f"{label}band search finds the closest band", sample.outputs["band"] == expected,
                f"band {sample.outputs['band']}, closest {expected}")
    bench.check(f"{label}sel34 follows the mode", sample.outputs["sel34"] == mode_2g4,
                f"sel34 {sample.outputs['sel34']}")
    bench.check(f"{label}pw at the mode's default", sample.outputs["pw"] == PW_DEFAULT[mode_2g4],
                f"pw {sample.outputs['pw']}, default {PW_DEFAULT[mode_2g4]}")
    first_early = bench.plant.corner.first_early(n)
    bench.check(f"{label}CAL lands on the turn, as the model's search does",
                sample.outputs["dly"] == first_early == search.final,
                f"dly {sample.outputs['dly']}, first early code {first_early}, model {search.final}")
    entry = bench.first(lambda s: s.state == "CAL", after=since)
    bench.check(f"{label}free-running error at CAL's entry within 100 ppm",
                entry is not None and abs(entry.held) < HELD_ERROR,
                "no CAL" if entry is None else f"{entry.held * 1e6:.0f} ppm")
    bench.check(f"{label}free-running error at lock within 0.1%", abs(sample.delta) < CENTRED,
                f"{sample.delta * 1e6:.0f} ppm")
    return sample.cycle


async def reenable(bench, mode_2g4=1, buf_enable=1):
    """enable low for a few clk75 cycles and high again; returns the cycle of the new enable."""
    bench.write(ADDR_CONTROL, control_word(enable=0, mode_2g4=mode_2g4, buf_enable=buf_enable))
    await bench.run(16)
    bench.write(ADDR_CONTROL, control_word(1, mode_2g4, buf_enable))
    await bench.run(4)
    return bench.cycle


async def misread_one(bench, parity):
    """The pulse of the next cycle of the given parity reads the other state; returns its
    cycle. Even cycles carry the newer decision of a pair and odd ones the older."""
    if bench.cycle % 2 != parity:
        await bench.run(1)
    bench.plant.misreads = 1
    return bench.cycle


async def hold_lock(bench, cycles, name=""):
    since = bench.cycle
    await bench.run(cycles)
    dropped = bench.first(lambda s: s.outputs["lock"] == 0, after=since)
    bench.check(f"{name}lock held for {cycles} reference cycles", dropped is None,
                "" if dropped is None else f"dropped at cycle {dropped.cycle}")
    return dropped is None


async def status(bench):
    word = await bench.read_now(ADDR_STATUS)
    return status_fields(word)


async def calibration_status(bench):
    word = await bench.read_now(ADDR_CALIBRATION)
    return calibration_fields(word)


async def every_decision_counted(bench, cycles=400):
    """Decision totals in LOCK against the sampler's decisions, pulse by pulse.

    A total read at cycle m holds the decisions of the pulses up to m - DECISION_LATENCY:
    the front end, the clk75 stage, the rules and the read register."""
    windows = {}
    for name, addr in (("early", ADDR_EARLY), ("late", ADDR_LATE)):
        windows[name] = [await bench.read_now(addr), bench.read_cycle]
    await bench.run(cycles)
    for name, addr in (("early", ADDR_EARLY), ("late", ADDR_LATE)):
        windows[name] += [await bench.read_now(addr), bench.read_cycle]
    for name, (first, since, last, until) in windows.items():
        counted = (last - first) % 65536
        made = [s.early for s in bench.samples[since - DECISION_LATENCY + 1:until - DECISION_LATENCY + 1]]
        expected = sum(made) if name == "early" else len(made) - sum(made)
        bench.check(f"every {name} decision in LOCK counted", counted == expected and len(made) == until - since,
                    f"{counted} counted, {expected} made over {until - since} reference cycles")


async def locked_case(dut, name, plant=None, mode_2g4=1, hold=HOLD):
    bench = Bench(dut, plant)
    if await lock_from_cold(bench, mode_2g4) is not None:
        await hold_lock(bench, hold)
        fields = await calibration_status(bench)
        code = bench.samples[-1].outputs["dly"]
        bench.check("calibration register gives the code CAL found", fields == {"found": code, "valid": 1,
                                                                                  "restarts": 0}, fields)
        await every_decision_counted(bench)
        bench.check("no loss of lock flagged", not bench.ever("lol"), "")
    bench.common_checks()
    bench.report(name)
    return bench


@cocotb.test(**TIMEOUT)
async def reset_unknowns(dut):
    """Both clocks low and rst_n asserted before their first edge, then reset held and released
    with addr and we at 0, the data inputs floating and no enable written."""
    period = round(T_REF_PS)
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.we.value = 0
    dut.div_clk.value = 0
    dut.ref_clk.value = 0
    dut.clk75.value = 0
    unknowns, unknown_at, awake = 0, [], []

    def look(cycle):
        nonlocal unknowns
        values = [getattr(dut, name).value for name in OUTPUTS + ("state", "enable")]
        bad = sum(unknown_bits(value) for value in values)
        if bad:
            unknowns += bad
            unknown_at.append(cycle)
        elif int(dut.state.value) != 0 or int(dut.enable.value) != 0:
            awake.append(cycle)

    await Timer(RESET_QUIET_PS, unit="ps")
    look(-1)
    for cycle in range(RESET_CYCLES):
        if cycle == RESET_RELEASE:
            dut.rst_n.value = 1
        dut.ref_clk.value = 1
        dut.clk75.value = 1 if cycle % 2 == 0 else 0
        dut.div_clk.value = cycle % 2
        for half in range(2):
            await Timer(period // 2, unit="ps")
            if half == 0:
                dut.ref_clk.value = 0
            look(cycle)
    bench = Bench(dut)
    bench.check("no output, state or enable bit unknown on any cycle during or after reset", unknowns == 0,
                f"{unknowns} bits" + (f", first at cycle {unknown_at[0]}" if unknown_at else ""))
    bench.check("state OFF and enable 0 until enable is written", not awake,
                f"{len(awake)} samples" + (f", first at cycle {awake[0]}" if awake else ""))
    bench.report("reset", unknowns=unknowns)


@cocotb.test(**TIMEOUT)
async def lock_2g4(dut):
    bench = await locked_case(dut, "lock_2g4")
    if bench.ever("lock"):
        fields = await status(bench)
        bench.check("status reads LOCK and the band", fields["state"] == "LOCK" and fields["band"] ==
                    bench.samples[-1].outputs["band"] and fields["lock"] == 1, fields)
        count = await bench.read_now(ADDR_COUNT)
        bench.check("last count within 128 +- 1", abs(count - 128) <= 1, count)
        bench.check("phase buffers on in lock", bench.samples[-1].outputs["buf_en"] == 1, "")
        bench.report("lock_2g4")


@cocotb.test(**TIMEOUT)
async def lock_1g8(dut):
    await locked_case(dut, "lock_1g8", mode_2g4=0)


@cocotb.test(**TIMEOUT)
async def lock_slow(dut):
    """The slow corner's trim: the timed window is codes 0 to 52, the turn between 25 and 26."""
    await locked_case(dut, "lock_slow", Plant(corner=CORNERS["slow"]), hold=500)


@cocotb.test(**TIMEOUT)
async def lock_fast(dut):
    """The fast corner's trim: the turn between 31 and 32, the timed window up to 112."""
    await locked_case(dut, "lock_fast", Plant(corner=CORNERS["fast"]), hold=500)


@cocotb.test(**TIMEOUT)
async def impossible_calibration(dut):
    """An extracted ring at 0.74 of its schematic: no band reaches 2.4 GHz."""
    bench = Bench(dut, Plant(scale=0.74))
    await bench.start(1)
    taken = await bench.run_until(lambda: bench.samples[-1].outputs["cal_fail"] == 1, LOCK_BUDGET)
    bench.check("cal_fail within 20 us", taken is not None, "never" if taken is None else f"{taken / US:.2f} us")
    await bench.run(500)
    bench.check("cal_fail stays set", bench.samples[-1].outputs["cal_fail"] == 1, "")
    bench.check("never locked", not bench.ever("lock"), "")
    bench.check("injection never enabled", not bench.ever("inj_en"), "")
    fields = await status(bench)
    bench.check("status reads FAIL", fields["state"] == "FAIL" and fields["cal_fail"] == 1, fields)
    flagged = taken is not None and bench.samples[-1].outputs["cal_fail"] == 1 and not bench.ever("lock")
    bench.common_checks()
    bench.write(0, control_word(enable=0))
    await bench.run(8)
    bench.check("re-enable clears cal_fail", bench.samples[-1].outputs["cal_fail"] == 0, "")
    bench.report("impossible_calibration", flagged=int(flagged))


async def never_locks(bench, name, attempts=None):
    await bench.start(1)
    taken = await bench.run_until(lambda: bench.samples[-1].outputs["cal_fail"] == 1, round(80 * US))
    bench.check("ends in FAIL", taken is not None, "never" if taken is None else f"{taken / US:.2f} us")
    bench.check("never locked", not bench.ever("lock"), "")
    bench.check("reached CAL with injection on", bench.ever("inj_en"), "")
    if attempts is not None:
        bench.check("loss of lock flagged on the way", bench.ever("lol"), "")
        made = len(state_runs(bench, "TRACK"))
        bench.check(f"{attempts} tracking attempts", made == attempts, f"{made}")
    bench.common_checks()
    bench.report(name)


@cocotb.test(**TIMEOUT)
async def dead_injection(dut):
    """No injection after an ACQ that left the ring 0.3% fast: CAL's readings and the
    decisions come from a ring that slips."""
    await never_locks(Bench(dut, Plant(injection_alive=False, acq_residual=3e-3)), "dead_injection")


@cocotb.test(**TIMEOUT)
async def dead_pump(dut):
    """The tracking pump has no effect, and the ring runs 0.1% off once tracking starts."""
    await never_locks(Bench(dut, Plant(pump_alive=False, handover_error=1e-3)), "dead_pump", attempts=3)


async def calibration_fails(bench, search, mode_2g4=1, hop=None, since=None, label=""):
    """CAL misses, restarts once and ends in FAIL without tracking, from reset or, with since,
    from the enable written just before that cycle."""
    if since is None:
        await bench.start(mode_2g4)
        since = bench.cycle
    hopped = None

    def failed():
        nonlocal hopped
        sample = bench.samples[-1]
        if hop is not None and hopped is None and hop(sample):
            bench.plant.theta += 0.5
            hopped = sample.cycle
        return sample.outputs["cal_fail"] == 1

    taken = await bench.run_until(failed, LOCK_BUDGET)
    bench.check(f"{label}ends in FAIL", taken is not None, "never" if taken is None else f"{taken / US:.2f} us")
    if hop is not None:
        bench.check("the ring hopped into the second state during CAL", hopped is not None, f"cycle {hopped}")
    bench.check(f"{label}never tracked", not bench.ever("trk_en", after=since), "")
    bench.check(f"{label}never locked", not bench.ever("lock", after=since), "")
    fields = await calibration_status(bench)
    bench.check(f"{label}CAL restarted once", fields["restarts"] == 1 and fields["valid"] == 0, fields)
    cal = runs_after(bench, "CAL", since)
    bench.check(f"{label}CAL takes the cycles of the model's search, restart included",
                cal and cal[0][1] == search.cycles and search.end == calibration.FAIL and search.restarts == 1,
                f"{cal[0][1] if cal else None} reference cycles, model {search.cycles} ({'; '.join(search.misses)})")


@cocotb.test(**TIMEOUT)
async def second_state(dut):
    """A ring with a second lock state half a cycle from the timed one sits in it at CAL (fast)."""
    corner = CORNERS["fast"]
    plant = Plant(corner=corner, curve=two_state_curve(), handover_phase=0.8)
    bench = Bench(dut, plant)
    await calibration_fails(bench, calibration.run(corner_map(corner, 16, 0.5)))
    bench.common_checks()
    bench.report("second_state")


@cocotb.test(**TIMEOUT)
async def hop_in_cal(dut):
    """At the first bisection step the ring hops into a second state half a cycle away (fast)."""
    corner = CORNERS["fast"]
    plant = Plant(corner=corner, curve=two_state_curve())
    # up to the hop the timed map, which brackets the turn with the coarse step at 32
    first = calibration.run(corner_map(corner, 16))
    bisection = next(code for kind, code, _, _ in first.steps if kind == calibration.BISECTION)
    search = calibration.Search()
    while search.end is None:
        state_map = corner_map(corner, 16, 0.5 if search.kind != calibration.COARSE or search.restarts else 0.0)
        search.tell(*state_map(search.code))
    bench = Bench(dut, plant)
    await calibration_fails(bench, search, hop=lambda s: s.state == "CAL" and s.outputs["dly"] == bisection)
    bench.common_checks()
    bench.report("hop_in_cal")


@cocotb.test(**TIMEOUT)
async def turn_below_trim(dut):
    """The timing decision already reads early at code 0 in the timed state."""
    bench = Bench(dut, Plant(corner=BELOW_TRIM))
    await calibration_fails(bench, calibration.run(corner_map(BELOW_TRIM, 16)))
    bench.common_checks()
    bench.report("turn_below_trim")


async def handover_off(bench, name):
    locked = await lock_from_cold(bench, 1)
    if locked is not None:
        tracking = bench.first(lambda s: s.outputs["trk_en"] == 1)
        coarse = any(s.outputs["trk_coarse"] for s in bench.samples if tracking.cycle <= s.cycle <= locked)
        bench.check("coarse tracking used before lock", coarse, "")
        await hold_lock(bench, HOLD)
    bench.common_checks()
    bench.report(name)


@cocotb.test(**TIMEOUT)
async def handover_low(dut):
    """The free-running frequency steps 0.5% low as tracking starts."""
    await handover_off(Bench(dut, Plant(handover_error=-5e-3)), "handover_low")


@cocotb.test(**TIMEOUT)
async def handover_high(dut):
    """The free-running frequency steps 0.5% high as tracking starts."""
    await handover_off(Bench(dut, Plant(handover_error=5e-3)), "handover_high")


@cocotb.test(**TIMEOUT)
async def dithering_in_lock(dut):
    """In LOCK the decisions dither with 3.6 degrees of sampler noise, a 0.3% free-running step
    follows, and both pw fields and the dly override's value are written."""
    bench = Bench(dut)
    locked = await lock_from_cold(bench, 1)
    if locked is not None:
        held = (bench.samples[-1].outputs["pw"], bench.samples[-1].outputs["dly"])
        bench.plant.sampler_noise = 1e-2
        bench.write(ADDR_PW, pw_word(3, 0))
        bench.write(ADDR_DLY, dly_word(90, override=0))
        await bench.run(500)
        bench.plant.scale *= 1.003
        since = bench.cycle
        await hold_lock(bench, 3000, "after the step: ")
        bench.check("no loss of lock flagged", not bench.ever("lol"), "")
        bench.check("coarse tracking followed the step", bench.ever("trk_coarse", after=since), "")
        sample = bench.samples[-1]
        bench.check("free-running error back within 0.05%", abs(sample.delta) < 5e-4, f"{sample.delta * 1e6:.0f} ppm")
        moved = [s.cycle for s in bench.samples if s.cycle >= locked and (s.outputs["pw"], s.outputs["dly"]) != held]
        bench.check("pw and dly held on every cycle of LOCK", not moved,
                    f"pw and dly {held}" + (f", changed at cycle {moved[0]}" if moved else ""))
        word = await bench.read_now(ADDR_PW)
        bench.check("pw register holds the written fields", word == pw_word(3, 0), f"{word:#06x}")
    bench.common_checks()
    bench.report("dithering_in_lock")


@cocotb.test(**TIMEOUT)
async def loss_and_recovery(dut):
    """A 2% free-running step, outside the pull range, in LOCK."""
    bench = Bench(dut)
    locked = await lock_from_cold(bench, 1)
    if locked is not None:
        await bench.run(300)
        first_band = bench.samples[-1].outputs["band"]
        bench.plant.scale *= 1.02
        since = bench.cycle
        lost = await bench.run_until(lambda: bench.samples[-1].outputs["lock"] == 0, 300)
        bench.check("lock drops within 300 reference cycles", lost is not None, f"{lost}")
        await bench.run(4)
        bench.check("lol set", bench.ever("lol", after=since), "")
        again = await bench.run_until(lambda: bench.samples[-1].outputs["lock"] == 1, LOCK_BUDGET)
        bench.check("locks again within 20 us", again is not None, "never" if again is None else f"{again / US:.2f} us")
        sequence_checks(bench, calibration.run(corner_map(bench.plant.corner, 16)), since=since, bias=False,
                        label="retry: ")
        off = [s.cycle for s in bench.samples if s.cycle >= since and s.outputs["buf_en"] == 0]
        bench.check("buffers stay on through LOL and the retry", not off,
                    f"{len(off)} cycles" + (f", first {off[0]}" if off else ""))
        if again is not None:
            band = bench.samples[-1].outputs["band"]
            expected = bench.plant.table.closest(16, bench.plant.scale)
            bench.check("new band search finds the closest band", band == expected,
                        f"band {band} (was {first_band}), closest {expected}")
            await hold_lock(bench, 500)
            bench.check("lol stays flagged after recovery", bench.samples[-1].outputs["lol"] == 1, "")
            bench.write(ADDR_STATUS, 1 << 10)
            await bench.run(8)
            bench.check("writing status bit 10 clears lol", bench.samples[-1].outputs["lol"] == 0, "")
            bench.check("no cal_fail", not bench.ever("cal_fail"), "")
    bench.common_checks()
    bench.report("loss_and_recovery")


@cocotb.test(**TIMEOUT)
async def reference_stops(dut):
    """The reference stops for 2 us in LOCK and returns."""
    bench = Bench(dut)
    locked = await lock_from_cold(bench, 1)
    if locked is not None:
        await bench.run(300)
        bench.reference = False
        stop = bench.cycle
        await bench.run(round(0.3 * US))
        cleared = bench.first(lambda s: s.outputs["lock"] == 0, after=stop)
        taken = None if cleared is None else cleared.cycle - stop
        bench.check("lock clears within 24 div_clk cycles of the stop", taken is not None and taken <= 24,
                    f"{taken} cycles")
        out = {name: int(getattr(dut, name).value) for name in ("lock", "lol", "inj_en", "trk_en", "pfd_en", "preset")}
        bench.check("with clk75 stopped: lock 0, lol 1, BAND controls",
                    out == {"lock": 0, "lol": 1, "inj_en": 0, "trk_en": 0, "pfd_en": 0, "preset": 1}, out)
        await bench.run(round(1.7 * US))
        bench.reference = True
        searched = []

        def relocked():
            if bench.samples[-1].outputs["preset"] == 1:
                searched.append(bench.cycle)
            return bool(searched) and bench.samples[-1].outputs["lock"] == 1

        again = await bench.run_until(relocked, LOCK_BUDGET)
        bench.check("band search repeated after the return", bool(searched), "")
        bench.check("locks again within 20 us of the return", again is not None,
                    "never" if again is None else f"{again / US:.2f} us")
        if again is not None:
            await hold_lock(bench, 500)
    bench.common_checks()
    bench.report("reference_stops")


@cocotb.test(**TIMEOUT)
async def dead_pfd(dut):
    """The PFD cannot pull: the chosen band's count stays at 130 through ACQ."""
    bench = Bench(dut, Plant(table=BandTable.holding(8, 2.4e9, 0.015), acq_gain=0.0, acq_slow=0.0))
    await bench.start(1)
    taken = await bench.run_until(lambda: bench.samples[-1].outputs["cal_fail"] == 1, round(30 * US))
    bench.check("ACQ times out to FAIL", taken is not None, "never" if taken is None else f"{taken / US:.2f} us")
    bench.check("PFD was on", bench.ever("pfd_en"), "")
    bench.check("never locked", not bench.ever("lock"), "")
    bench.check("injection never enabled", not bench.ever("inj_en"), "")
    bench.common_checks()
    bench.report("dead_pfd")


@cocotb.test(**TIMEOUT)
async def same_sign_limit(dut):
    """In LOCK the pump dies and a 0.3% step follows: injection holds, tracking cannot."""
    bench = Bench(dut)
    if await lock_from_cold(bench, 1) is not None:
        await bench.run(300)
        bench.plant.pump_alive = False
        bench.plant.scale *= 1.003
        since = bench.cycle
        lost = await bench.run_until(lambda: bench.samples[-1].outputs["lock"] == 0, 1000)
        bench.check("lock dropped after 512 to 600 same-sign decisions", lost is not None and 512 < lost <= 600,
                    f"{lost} cycles after the step")
        bench.check("ring still injection locked when lock dropped", bench.samples[-1].locked, "")
        await bench.run(4)
        bench.check("lol set", bench.ever("lol", after=since), "")
    bench.common_checks()
    bench.report("same_sign_limit")


@cocotb.test(**TIMEOUT)
async def band_override(dut):
    """The control register's band override skips the search."""
    bench = Bench(dut)
    if await lock_from_cold(bench, 1, band_override=8) is not None:
        bands = {s.outputs["band"] for s in bench.samples if s.outputs["bias_en"] == 1}
        bench.check("no band but the override presented", bands == {8}, sorted(bands))
        await hold_lock(bench, 500)
    bench.common_checks()
    bench.report("band_override")


@cocotb.test(**TIMEOUT)
async def dly_override(dut):
    """The dly override's enable skips CAL: TRACK starts at the written code."""
    bench = Bench(dut)
    code = CORNERS["tt"].first_early(16)
    await bench.start(1)
    bench.write(ADDR_DLY, dly_word(code))
    taken = await bench.run_until(lambda: bench.samples[-1].outputs["lock"] == 1, LOCK_BUDGET)
    bench.check("locks within 20 us of enable", taken is not None,
                "never" if taken is None else f"{taken / US:.2f} us")
    bench.check("CAL skipped", not state_runs(bench, "CAL"), "")
    codes = {s.outputs["dly"] for s in bench.samples if s.cycle > bench.samples[0].cycle + 40}
    bench.check("dly at the written code throughout", codes == {code}, sorted(codes))
    sequence_checks(bench, None)
    if taken is not None:
        await hold_lock(bench, 500)
        fields = await calibration_status(bench)
        bench.check("calibration register shows no code found", fields["valid"] == 0, fields)
    bench.common_checks()
    bench.report("dly_override")


@cocotb.test(**TIMEOUT)
async def band_edge_0(dut):
    """2.4 GHz lies 0.6% above the middle of band 0."""
    table = BandTable.holding(0, 2.4e9, -6e-3)
    bench = Bench(dut, Plant(table=table))
    if await lock_from_cold(bench, 1, band=0, band_counts=6) is not None:
        await hold_lock(bench, 500)
    bench.common_checks()
    bench.report("band_edge_0")


@cocotb.test(**TIMEOUT)
async def band_edge_31(dut):
    """1.8 GHz lies 0.6% below the middle of band 31."""
    table = BandTable.holding(31, 1.8e9, 6e-3)
    bench = Bench(dut, Plant(table=table))
    if await lock_from_cold(bench, 0, band=31, band_counts=6) is not None:
        await hold_lock(bench, 500)
    bench.common_checks()
    bench.report("band_edge_31")


@cocotb.test(**TIMEOUT)
async def acq_counts(dut):
    """The PFD aligns div_clk's rising edge with the clk75 edge that samples the count, 5 ps
    early or late at random, so ACQ's counts are 128 + e(k+1) - e(k)."""
    bench = Bench(dut, aligned=True, seed=3)
    locked = await lock_from_cold(bench, 1)
    counts = [s.count for s in bench.samples if s.state == "ACQ" and s.count is not None]
    bench.check("a count other than 128 among ACQ's first two", any(c != 128 for c in counts[:2]), counts)
    if locked is not None:
        await hold_lock(bench, 500)
    bench.common_checks()
    bench.report("acq_counts")


@cocotb.test(**TIMEOUT)
async def acq_slow_pole(dut):
    """The preset leaves the ring 1.5% fast; ACQ's slow pole must have settled by CAL."""
    bench = Bench(dut, Plant(table=BandTable.holding(8, 2.4e9, 0.015)))
    locked = await lock_from_cold(bench, 1)
    if locked is not None:
        await hold_lock(bench, 500)
    bench.common_checks()
    bench.report("acq_slow_pole")


@cocotb.test(**TIMEOUT)
async def harmonic_track(dut):
    """From the start of TRACK the ring runs at 17/16 of its frequency, held by the pulses at N + 1."""
    bench = Bench(dut)
    await bench.start(1)
    entered = await bench.run_until(lambda: bench.samples[-1].state == "TRACK", LOCK_BUDGET)
    bench.check("reaches TRACK", entered is not None, "")
    if entered is not None:
        bench.plant.scale *= HARMONIC
        since = bench.cycle
        await bench.run(2 * COUNT_WINDOW)
        count = await bench.read_now(ADDR_COUNT)
        bench.check("count of 136 +- 1 within two count windows", abs(count - 136) <= 1, count)
        left = await bench.run_until(lambda: bench.samples[-1].state != "TRACK", 512)
        bench.check("TRACK times out to LOL", left is not None and bench.samples[-1].state == "LOL",
                    bench.samples[-1].state)
        held = [s for s in bench.samples if s.cycle >= since and s.locked and s.harmonic == 17]
        bench.check("ring held at N + 1 in TRACK", len(held) > 256, f"{len(held)} cycles")
        bench.check("lock never rises at N + 1", not bench.ever("lock", after=since), "")
    bench.common_checks()
    bench.report("harmonic_track")


@cocotb.test(**TIMEOUT)
async def harmonic_lock(dut):
    """In LOCK the ring moves to 17/16 of its frequency and the pulses hold it at N + 1."""
    bench = Bench(dut)
    if await lock_from_cold(bench, 1) is not None:
        await bench.run(300)
        bench.plant.scale *= HARMONIC
        since = bench.cycle
        lost = await bench.run_until(lambda: bench.samples[-1].outputs["lock"] == 0, 2 * COUNT_WINDOW)
        bench.check("lock drops within two count windows", lost is not None, f"{lost} cycles after the move")
        sample = bench.samples[-1]
        bench.check("ring held at N + 1 when lock dropped", sample.locked and sample.harmonic == 17,
                    f"locked {sample.locked}, {sample.harmonic} ring cycles a reference cycle")
        flips = sum(1 for a, b in zip(bench.samples, bench.samples[1:]) if b.cycle > since and a.polarity != b.polarity)
        bench.check("polarity unchanged until lock dropped", flips == 0, f"{flips} changes")
        await bench.run(4)
        bench.check("lol set", bench.ever("lol", after=since), "")
    bench.common_checks()
    bench.report("harmonic_lock")


def other_state_after(bench, since):
    """Every injected pulse after the move reads the other state's polarity, as the plant's
    second rest past the wrap does."""
    after = [s for s in bench.samples if s.cycle > since and s.outputs["inj_en"] == 1]
    other = [s for s in after if s.polarity != POLARITY_TIMED]
    bench.check("the other state's polarity on every injected pulse after the move", after and len(other) == len(after),
                f"{len(other)} of {len(after)} pulses")


@cocotb.test(**TIMEOUT)
async def wrap_in_track(dut):
    """As TRACK begins, the ring moves past the curve's wrap, where the tracking loop rests
    with the polarity inverted and its decisions alternating."""
    bench = Bench(dut)
    await bench.start(1)
    entered = await bench.run_until(lambda: bench.samples[-1].state == "TRACK", LOCK_BUDGET)
    bench.check("reaches TRACK", entered is not None, "")
    if entered is not None:
        bench.plant.past_the_wrap()
        since = bench.cycle
        left = await bench.run_until(lambda: bench.samples[-1].state != "TRACK", 600)
        bench.check("TRACK ends in LOL once the ignored decisions have passed",
                    left is not None and left <= startup.IGNORE_CYCLES + POLARITY_LATENCY
                    and bench.samples[-1].state == "LOL", f"{bench.samples[-1].state} after {left} cycles")
        other_state_after(bench, since)
        await bench.run(8)
        bench.check("lol set", bench.ever("lol", after=since), "")
        bench.check("lock never rises", not bench.ever("lock"), "")
    bench.common_checks()
    bench.report("wrap_in_track")


@cocotb.test(**TIMEOUT)
async def wrap_in_lock(dut):
    """In LOCK the ring moves past the curve's wrap, to the tracking loop's second rest."""
    bench = Bench(dut)
    if await lock_from_cold(bench, 1) is not None:
        await bench.run(300)
        bench.plant.past_the_wrap()
        since = bench.cycle
        lost = await bench.run_until(lambda: bench.samples[-1].outputs["lock"] == 0, 300)
        bench.check("lock drops at the first reading of the other state", lost is not None
                    and lost <= POLARITY_LATENCY, f"{lost} cycles after the move")
        other_state_after(bench, since)
        await bench.run(4)
        bench.check("lol set", bench.ever("lol", after=since), "")
    bench.common_checks()
    bench.report("wrap_in_lock")


@cocotb.test(**TIMEOUT)
async def polarity_change_in_lock(dut):
    """In LOCK the ring's phase is knocked half a cycle; the pulses bring it back at once."""
    bench = Bench(dut)
    if await lock_from_cold(bench, 1) is not None:
        await bench.run(300)
        bench.plant.theta += 0.5
        since = bench.cycle
        lost = await bench.run_until(lambda: bench.samples[-1].outputs["lock"] == 0, 300)
        bench.check("lock drops at the polarity change", lost is not None and lost <= POLARITY_LATENCY,
                    f"{lost} cycles after the knock")
        other = [s.cycle for s in bench.samples if s.cycle >= since and s.polarity != POLARITY_TIMED]
        bench.check("the other polarity read at the knock alone", 0 < len(other) <= 2, other)
        await bench.run(4)
        bench.check("lol set", bench.ever("lol", after=since), "")
    bench.common_checks()
    bench.report("polarity_change_in_lock")


@cocotb.test(**TIMEOUT)
async def reenable_after_lock(dut):
    """enable low and high again in LOCK: the whole sequence runs again as from reset, and the
    calibration register shows the last code found while each CAL runs."""
    bench = Bench(dut)
    locked = await lock_from_cold(bench, 1, watch=True)
    calibration_read_checks(bench, 0, {"found": 0, "valid": 0}, "first CAL: ")
    if locked is not None:
        await hold_lock(bench, 300)
        code = bench.samples[-1].outputs["dly"]
        since = await reenable(bench)
        dropped = bench.first(lambda s: s.outputs["lock"] == 0, after=since - 20)
        bench.check("lock drops with enable", dropped is not None and dropped.cycle < since, "")
        again = await lock_after_enable(bench, watch=True, label="re-enabled: ")
        calibration_read_checks(bench, since, {"found": code, "valid": 0}, "re-enabled: ")
        if again is not None:
            await hold_lock(bench, 300, "re-enabled: ")
            fields = await calibration_status(bench)
            bench.check("calibration register gives the code the new CAL found",
                        fields == {"found": code, "valid": 1, "restarts": 0}, fields)
    bench.common_checks()
    bench.report("reenable_after_lock")


@cocotb.test(**TIMEOUT)
async def reenable_after_fail(dut):
    """The turn lies below the trim, so CAL restarts once and ends in FAIL; after a re-enable,
    with the phase buffers' bit clear, CAL restarts once again before FAIL."""
    bench = Bench(dut, Plant(corner=BELOW_TRIM))
    search = calibration.run(corner_map(BELOW_TRIM, 16))
    await calibration_fails(bench, search)
    await bench.run(8)
    failed = bench.samples[-1]
    bench.check("buffers off in FAIL", failed.state == "FAIL" and failed.outputs["buf_en"] == 0,
                f"{failed.state}, buf_en {failed.outputs['buf_en']}")
    since = await reenable(bench, buf_enable=0)
    bench.check("re-enable clears cal_fail", bench.samples[-1].outputs["cal_fail"] == 0, "")
    await calibration_fails(bench, search, since=since, label="re-enabled: ")
    sequence_checks(bench, None, since=since, label="re-enabled: ")
    on = [s.cycle for s in bench.samples if s.cycle >= since and s.outputs["buf_en"] == 1]
    bench.check("buffers never on with their bit clear", not on,
                f"{len(on)} cycles" + (f", first {on[0]}" if on else ""))
    bench.common_checks()
    bench.report("reenable_after_fail")


OVERRIDE_CODE = 31


@cocotb.test(**TIMEOUT)
async def writes_while_injecting(dut):
    """pw is written in CAL and pw and the dly override in TRACK's first cycles; both are held
    until injection ends, and the retry that follows skips CAL and locks at the override's code."""
    bench = Bench(dut)
    await bench.start(1)
    since = bench.cycle
    await bench.run_until(lambda: bench.samples[-1].state == "CAL", LOCK_BUDGET)
    bench.write(ADDR_PW, pw_word(2, 3))
    await bench.run_until(lambda: bench.samples[-1].state == "TRACK", LOCK_BUDGET)
    written = bench.cycle
    bench.write(ADDR_PW, pw_word(3, 1))
    bench.write(ADDR_DLY, dly_word(OVERRIDE_CODE))
    taken = await bench.run_until(lambda: bench.samples[-1].outputs["lock"] == 1, LOCK_BUDGET)
    bench.check("locks after the writes", taken is not None, "never" if taken is None else f"{taken} cycles")
    if taken is not None:
        await hold_lock(bench, 300)
        found = (await calibration_status(bench))["found"]
        bench.check("CAL found the turn", found == CORNERS["tt"].first_early(16), f"code {found}")
        injecting = [s for s in bench.samples if s.cycle >= since and s.outputs["inj_en"] == 1]
        moved = [s.cycle for s in injecting if s.outputs["pw"] != PW_DEFAULT[1]]
        bench.check("pw at its default on every injected cycle of CAL, TRACK and LOCK", injecting and not moved,
                    f"{len(moved)} cycles moved" + (f", first {moved[0]}" if moved else ""))
        moved = [s.cycle for s in injecting if s.state in ("TRACK", "LOCK") and s.outputs["dly"] != found]
        bench.check("dly at CAL's code on every cycle of TRACK and LOCK", not moved,
                    f"written at cycle {written}, {len(moved)} cycles moved" + (f", first {moved[0]}" if moved else ""))

        knock = await misread_one(bench, 0)
        lost = await bench.run_until(lambda: bench.samples[-1].outputs["inj_en"] == 0, 100)
        bench.check("a misread in LOCK ends injection", lost is not None, f"{lost} cycles")
        off = bench.samples[-1]
        bench.check("pw and dly take the written values as injection ends",
                    (off.outputs["pw"], off.outputs["dly"]) == (3, OVERRIDE_CODE),
                    f"pw {off.outputs['pw']}, dly {off.outputs['dly']} at cycle {off.cycle}")
        again = await bench.run_until(lambda: bench.samples[-1].outputs["lock"] == 1, LOCK_BUDGET)
        bench.check("retry locks with the override", again is not None, "")
        bench.check("retry skips CAL", not runs_after(bench, "CAL", knock), "")
        codes = {s.outputs["dly"] for s in bench.samples if s.cycle >= off.cycle}
        bench.check("dly at the override's code through the retry", codes == {OVERRIDE_CODE}, sorted(codes))
        if again is not None:
            await hold_lock(bench, 300, "retry: ")
            fields = await calibration_status(bench)
            bench.check("calibration register keeps the code CAL found", fields["found"] == found
                        and fields["valid"] == 1, fields)
    bench.common_checks()
    bench.report("writes_while_injecting")


async def misread_ends(bench, state, parity, label):
    """One pulse in state that reads the other polarity on a cycle of the given parity: the
    state ends in LOL within POLARITY_LATENCY cycles."""
    entered = await bench.run_until(lambda: bench.samples[-1].state == state, LOCK_BUDGET)
    bench.check(f"{label}reaches {state}", entered is not None, "")
    if entered is None:
        return False
    await bench.run(TRACK_SETTLE if state == "TRACK" else 300)
    knock = await misread_one(bench, parity)
    left = await bench.run_until(lambda: bench.samples[-1].state != state, 600)
    sample = bench.first(lambda s: s.cycle == knock)
    other = [s.cycle for s in bench.samples if s.cycle >= knock - 4 and s.polarity != POLARITY_TIMED]
    bench.check(f"{label}the other polarity read on the one pulse",
                other == [knock] and sample.outputs["inj_en"] == 1, other)
    bench.check(f"{label}{state} ends in LOL", left is not None and left <= POLARITY_LATENCY
                and bench.samples[-1].state == "LOL", f"{bench.samples[-1].state} after {left} cycles")
    return left is not None


@cocotb.test(**TIMEOUT)
async def polarity_slots(dut):
    """One pulse reads the other state's polarity, as the newer decision of its pair (an even
    cycle) and as the older one (odd), in TRACK and again in LOCK; every one ends in LOL, and
    each retry's band search, ACQ and CAL take the counts of a first attempt."""
    bench = Bench(dut)
    await bench.start(1)
    search = calibration.run(corner_map(bench.plant.corner, 16))
    events = [("TRACK", 0, "TRACK, newer decision: "), ("TRACK", 1, "TRACK, older decision: "),
              ("LOCK", 0, "LOCK, newer decision: "), ("LOCK", 1, "LOCK, older decision: ")]
    for index, (state, parity, label) in enumerate(events):
        since = bench.cycle
        if not await misread_ends(bench, state, parity, label):
            break
        if index:
            sequence_checks(bench, search, since=since, bias=False, label=label)
        if state == "LOCK":
            lock = bench.first(lambda s: s.outputs["lock"] == 1, after=since)
            bench.check(f"{label}locked before the misread", lock is not None, "")
    else:
        again = await bench.run_until(lambda: bench.samples[-1].outputs["lock"] == 1, LOCK_BUDGET)
        bench.check("locks after the last retry", again is not None, "")
        if again is not None:
            await hold_lock(bench, 300)
    bench.check("no cal_fail", not bench.ever("cal_fail"), "")
    bench.common_checks()
    bench.report("polarity_slots")


@cocotb.test(**TIMEOUT)
async def band_tolerance(dut):
    """2.4 GHz lies 2.4% above the middle of band 0, where it counts 125, at the tolerance; then,
    after a re-enable, 3.2% above it, one count beyond."""
    table = BandTable.holding(0, 2.4e9, 125 / 128 - 1)
    bench = Bench(dut, Plant(table=table))
    if await lock_from_cold(bench, 1, band=0, band_counts=6) is not None:
        counts = [s.count for s in bench.samples if s.state == "BAND" and s.count is not None]
        bench.check("band 0 counts 3 below 128", counts and counts[-1] == 125, counts)
        await hold_lock(bench, 300)
    bench.plant.table = BandTable.holding(0, 2.4e9, 124 / 128 - 1)
    since = await reenable(bench)
    failed = await bench.run_until(lambda: bench.samples[-1].outputs["cal_fail"] == 1, LOCK_BUDGET)
    counts = [s.count for s in bench.samples if s.cycle >= since and s.state == "BAND" and s.count is not None]
    bench.check("one count beyond: band search ends in FAIL", failed is not None and counts and counts[-1] == 124,
                f"counts {counts}")
    bench.check("one count beyond: injection never enabled", not bench.ever("inj_en", after=since), "")
    bench.common_checks()
    bench.report("band_tolerance")


# decision maps through CAL in the logic and in the model
#
# Each entry makes a new map, since the split and misread maps keep a count of their
# readings. At tt code 29 is a bisection step and code 32 the first coarse hit; the
# final check reads code 30.
TT_MAP = corner_map(CORNERS["tt"], 16)
MAPS = {
    "tt": lambda: TT_MAP,
    "slow": lambda: corner_map(CORNERS["slow"], 16),
    "fast": lambda: corner_map(CORNERS["fast"], 16),
    "tt at 1.8 GHz": lambda: corner_map(CORNERS["tt"], 12),
    "second state at slow": lambda: corner_map(CORNERS["slow"], 16, 0.5),
    "second state at fast": lambda: corner_map(CORNERS["fast"], 16, 0.5),
    "turn below the trim": lambda: corner_map(BELOW_TRIM, 16),
    "first early code 1": lambda: calibration.turn_map(1),
    "first early code 127": lambda: calibration.turn_map(127),
    "tt, half of a bisection step early": lambda: split_map(TT_MAP, 29),
    "tt, half of a coarse step early": lambda: split_map(TT_MAP, 32),
    "tt, the other state on the check's first reading": lambda: misread_map(TT_MAP, 30, 1),
    "tt, the other state on the check's eighth reading": lambda: misread_map(TT_MAP, 30, 8),
    "tt, the other state on the ninth reading at the check's code": lambda: misread_map(TT_MAP, 30, 9),
}


@cocotb.test(**TIMEOUT)
async def cal_maps(dut):
    """Each map decides every reading by the code alone; the band override and a bench start
    per map keep the runs short."""
    found, passed = {}, {}
    for name, make in MAPS.items():
        plant = Plant()
        plant.decision_map = make()
        bench = Bench(dut, plant)
        await bench.start(1, band_override=8)
        ended = await bench.run_until(lambda: bench.samples[-1].state in ("TRACK", "FAIL"), LOCK_BUDGET)
        search = calibration.run(make())
        sample = bench.samples[-1]
        logic = (sample.state, sample.outputs["dly"] if sample.state == "TRACK" else None)
        model = ("TRACK" if search.end == calibration.FOUND else "FAIL", search.final)
        cal = state_runs(bench, "CAL")
        found[name] = {"logic": logic, "model": model, "cycles": (cal[0][1] if cal else None, search.cycles)}
        dut._log.info("map %s: logic %s, model %s", name, logic, model)
        passed[name] = ended is not None and logic == model and found[name]["cycles"][0] == search.cycles
        bench.write(0, control_word(enable=0))
        await bench.run(8)
    bench = Bench(dut)
    for name, result in found.items():
        bench.check(f"{name}: the logic ends as the model's search does", passed[name], result)
    bench.report("cal_maps", maps=found)
