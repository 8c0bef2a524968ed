"""Self-checking cases of drynx_ctrl, closed around the plant."""

import cocotb
from cocotb.triggers import Timer

from rtl.tb.bench import (ADDR_COUNT, ADDR_EARLY, ADDR_LATE, ADDR_STATUS, ADDR_TABLE, DECISION_LATENCY, OUTPUTS,
                          Bench, control_word, status_fields, table_word, unknown_bits)
from model import startup
from rtl.tb.plant import T_REF_PS, BandTable, Plant, ratio

US = 1e6 / T_REF_PS
LOCK_BUDGET = round(20 * US)
HOLD = 1500
RESET_CYCLES = 48
RESET_RELEASE = 12
COUNT_WINDOW = 128
HARMONIC = 17 / 16
CENTRED = 1e-3
TIMEOUT = {"timeout_time": 2, "timeout_unit": "ms"}


def table_default(mode_2g4, reading):
    if mode_2g4:
        code = 2 if reading <= 2 else 1 if reading <= 5 else 0
    else:
        code = 3 if reading <= 2 else 2 if reading <= 5 else 1
    return code, startup.DLY_DEFAULT


async def lock_from_cold(bench, mode_2g4=1, band=None, band_override=None):
    """Enable, wait for lock and check what the logic chose on the way."""
    await bench.start(mode_2g4, band_override=band_override)
    taken = await bench.run_until(lambda: bench.samples[-1].outputs["lock"] == 1, LOCK_BUDGET)
    bench.check("locks within 20 us of enable", taken is not None,
                "never" if taken is None else f"{taken / US:.2f} us")
    if taken is None:
        return None
    sample = bench.samples[-1]
    n = ratio(mode_2g4)
    expected = bench.plant.table.closest(n, bench.plant.scale) if band is None else band
    bench.check("band search finds the closest band", sample.outputs["band"] == expected,
                f"band {sample.outputs['band']}, closest {expected}")
    bench.check("sel34 follows the mode", sample.outputs["sel34"] == mode_2g4, f"sel34 {sample.outputs['sel34']}")
    pw, dly = table_default(mode_2g4, bench.probe)
    bench.check("pw and dly from the table", (sample.outputs["pw"], sample.outputs["dly"]) == (pw, dly),
                f"pw {sample.outputs['pw']} dly {sample.outputs['dly']}, table {pw} {dly}")
    bench.check("free-running error at lock within 0.1%", abs(sample.delta) < CENTRED,
                f"{sample.delta * 1e6:.0f} ppm")
    return sample.cycle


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


@cocotb.test(**TIMEOUT)
async def reset_unknowns(dut):
    """Reset held and released with addr and we at 0, the data inputs floating and no enable written."""
    period = round(T_REF_PS)
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.we.value = 0
    dut.div_clk.value = 0
    unknowns, unknown_at, awake = 0, [], []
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
            values = [getattr(dut, name).value for name in OUTPUTS + ("state", "enable")]
            bad = sum(unknown_bits(value) for value in values)
            if bad:
                unknowns += bad
                unknown_at.append(cycle)
            elif int(dut.state.value) != 0 or int(dut.enable.value) != 0:
                awake.append(cycle)
    bench = Bench(dut)
    bench.check("no output, state or enable bit unknown on any cycle during or after reset", unknowns == 0,
                f"{unknowns} bits" + (f", first at cycle {unknown_at[0]}" if unknown_at else ""))
    bench.check("state OFF and enable 0 until enable is written", not awake,
                f"{len(awake)} samples" + (f", first at cycle {awake[0]}" if awake else ""))
    bench.report("reset", unknowns=unknowns)


@cocotb.test(**TIMEOUT)
async def lock_2g4(dut):
    bench = Bench(dut)
    locked = await lock_from_cold(bench, 1)
    if locked is not None:
        await hold_lock(bench, HOLD)
        fields = await status(bench)
        bench.check("status reads LOCK and the band", fields["state"] == "LOCK" and fields["band"] ==
                    bench.samples[-1].outputs["band"] and fields["lock"] == 1, fields)
        count = await bench.read_now(ADDR_COUNT)
        bench.check("last count within 128 +- 1", abs(count - 128) <= 1, count)
        await every_decision_counted(bench)
        bench.check("phase buffers on in lock", bench.samples[-1].outputs["buf_en"] == 1, "")
        bench.check("no loss of lock flagged", not bench.ever("lol"), "")
    bench.common_checks()
    bench.report("lock_2g4")


@cocotb.test(**TIMEOUT)
async def lock_1g8(dut):
    bench = Bench(dut)
    locked = await lock_from_cold(bench, 0)
    if locked is not None:
        await hold_lock(bench, HOLD)
        await every_decision_counted(bench)
        bench.check("no loss of lock flagged", not bench.ever("lol"), "")
    bench.common_checks()
    bench.report("lock_1g8")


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


async def never_locks(bench, name):
    await bench.start(1)
    taken = await bench.run_until(lambda: bench.samples[-1].outputs["cal_fail"] == 1, round(80 * US))
    bench.check("ends in FAIL", taken is not None, "never" if taken is None else f"{taken / US:.2f} us")
    bench.check("never locked", not bench.ever("lock"), "")
    bench.check("reached TRACK with injection on", bench.ever("inj_en"), "")
    bench.check("loss of lock flagged on the way", bench.ever("lol"), "")
    attempts = sum(1 for a, b in zip(bench.samples, bench.samples[1:])
                   if a.outputs["inj_en"] == 0 and b.outputs["inj_en"] == 1)
    bench.check("three tracking attempts", attempts == 3, f"{attempts}")
    bench.common_checks()
    bench.report(name)


@cocotb.test(**TIMEOUT)
async def dead_injection(dut):
    """No injection after an ACQ that left the ring 0.3% fast: the decisions come in short runs."""
    await never_locks(Bench(dut, Plant(injection_alive=False, acq_residual=3e-3)), "dead_injection")


@cocotb.test(**TIMEOUT)
async def dead_pump(dut):
    await never_locks(Bench(dut, Plant(pump_alive=False)), "dead_pump")


@cocotb.test(**TIMEOUT)
async def second_state(dut):
    """The hand-over leaves the ring in the basin of the weaker lock state."""
    bench = Bench(dut, Plant(handover_phase=0.8))
    locked = await lock_from_cold(bench, 1)
    if locked is not None:
        sample = bench.samples[-1]
        bench.check("held in the second lock state", sample.ring_state == 1 and sample.polarity == 1,
                    f"state {sample.ring_state}, polarity {sample.polarity}")
        await hold_lock(bench, HOLD)
    bench.common_checks()
    bench.report("second_state")


async def handover_off(bench, name):
    locked = await lock_from_cold(bench, 1)
    if locked is not None:
        tracking = bench.first(lambda s: s.outputs["inj_en"] == 1)
        coarse = any(s.outputs["trk_coarse"] for s in bench.samples if tracking.cycle <= s.cycle <= locked)
        bench.check("coarse tracking used before lock", coarse, "")
        await hold_lock(bench, HOLD)
    bench.common_checks()
    bench.report(name)


@cocotb.test(**TIMEOUT)
async def handover_low(dut):
    """The hand-over from the PFD leaves the free-running frequency 0.5% low."""
    await handover_off(Bench(dut, Plant(handover_error=-5e-3)), "handover_low")


@cocotb.test(**TIMEOUT)
async def handover_high(dut):
    """The hand-over from the PFD leaves the free-running frequency 0.5% high."""
    await handover_off(Bench(dut, Plant(handover_error=5e-3)), "handover_high")


@cocotb.test(**TIMEOUT)
async def step_in_lock(dut):
    """A 0.3% free-running step inside the range while the CMOS reading moves from 4 to 5."""
    bench = Bench(dut)
    locked = await lock_from_cold(bench, 1)
    if locked is not None:
        bench.write(ADDR_TABLE + 8 + 5, table_word(2, 70))
        await bench.run(500)
        bench.plant.scale *= 1.003
        bench.probe = 5
        since = bench.cycle
        held = await hold_lock(bench, 3000, "after the step: ")
        bench.check("no loss of lock flagged", not bench.ever("lol"), "")
        bench.check("coarse tracking followed the step", bench.ever("trk_coarse", after=since), "")
        sample = bench.samples[-1]
        bench.check("free-running error back within 0.05%", abs(sample.delta) < 5e-4, f"{sample.delta * 1e6:.0f} ppm")
        bench.check("pw and dly re-read in lock", (sample.outputs["pw"], sample.outputs["dly"]) == (2, 70),
                    f"pw {sample.outputs['pw']} dly {sample.outputs['dly']}")
    bench.common_checks()
    bench.report("step_in_lock")


@cocotb.test(**TIMEOUT)
async def loss_and_recovery(dut):
    """A 2% free-running step, outside the locking range, in LOCK."""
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
        if again is not None:
            band = bench.samples[-1].outputs["band"]
            expected = bench.plant.table.closest(16, bench.plant.scale)
            bench.check("new band search finds the closest band", band == expected,
                        f"band {band} (was {first_band}), closest {expected}")
            await hold_lock(bench, 500)
            bench.check("lol stays flagged after recovery", bench.samples[-1].outputs["lol"] == 1, "")
            bench.write(ADDR_STATUS, 1 << 9)
            await bench.run(8)
            bench.check("writing status bit 9 clears lol", bench.samples[-1].outputs["lol"] == 0, "")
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
    bench = Bench(dut, Plant(table=BandTable.holding(8, 2.4e9, 0.015), acq_gain=0.0))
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
async def band_edge_0(dut):
    """2.4 GHz lies 0.6% above the middle of band 0."""
    table = BandTable.holding(0, 2.4e9, -6e-3)
    bench = Bench(dut, Plant(table=table))
    if await lock_from_cold(bench, 1, band=0) is not None:
        await hold_lock(bench, 500)
    bench.common_checks()
    bench.report("band_edge_0")


@cocotb.test(**TIMEOUT)
async def band_edge_31(dut):
    """1.8 GHz lies 0.6% below the middle of band 31."""
    table = BandTable.holding(31, 1.8e9, 6e-3)
    bench = Bench(dut, Plant(table=table))
    if await lock_from_cold(bench, 0, band=31) is not None:
        await hold_lock(bench, 500)
    bench.common_checks()
    bench.report("band_edge_31")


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


@cocotb.test(**TIMEOUT)
async def state_change_in_track(dut):
    """100 reference cycles into TRACK the ring is knocked half a cycle, into the second lock state."""
    bench = Bench(dut)
    await bench.start(1)
    entered = await bench.run_until(lambda: bench.samples[-1].outputs["inj_en"] == 1, LOCK_BUDGET)
    bench.check("reaches TRACK", entered is not None, "")
    if entered is not None:
        await bench.run(100)
        bench.plant.theta += 0.5
        since = bench.cycle
        taken = await bench.run_until(lambda: bench.samples[-1].outputs["lock"] == 1, 512)
        bench.check("locks in the same TRACK", taken is not None and not bench.ever("lol"), f"{taken} cycles")
        changed = bench.first(lambda s: s.polarity == 1, after=since)
        bench.check("polarity changed at the knock", changed is not None and changed.cycle <= since + 1,
                    "never" if changed is None else f"cycle {changed.cycle}, knock {since}")
        if taken is not None:
            sample = bench.samples[-1]
            bench.check("held in the second lock state", sample.ring_state == 1 and sample.polarity == 1,
                        f"state {sample.ring_state}, polarity {sample.polarity}")
            await hold_lock(bench, 500)
    bench.common_checks()
    bench.report("state_change_in_track")
