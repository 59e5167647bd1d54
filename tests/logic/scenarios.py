import json
import math
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from harness import (ACQUIRE, ALIGN, BAND, BIAS, FINE, HALF_PS, HOLD, REF_PS, RELEASE_EDGES,
                     RESET, STATES, TRACK, Harness, decode, finish_all, reference_logic)
from plant import centred_parameters, nominal_parameters

START_LIMIT = 1000
RELOCK_LIMIT = 250
HELD_CYCLES = 400
LOST_MON_PERIODS = 5
DRIFT_KP, DRIFT_KI = 8, 2
DRIFT_SHARE = 0.5
DRIFT_LIMIT = 12000
AFTER_BAND_STEP = 400
MIN_KI = {3: 4, 4: 3, 5: 3, 6: 3, 7: 3}
RESET_CODES = {"coarse": 32, "fine": 512, "prop": 3, "p": 8, "div_rst_n": 0, "bias_en": 0,
               "bias_bypass": 1, "sel_ref": 0, "ref_lost": 1, "force_dco": 1, "lock": 0, "start_err": 0}


def clamped_gains(kp, ki):
    kp = max(kp, 3)
    return kp, max(ki, MIN_KI.get(kp, 2))


def states_of(samples):
    """Visited states in order, each run of one state counted once."""
    visited = []
    for sample in samples:
        if sample.state is not None and (not visited or visited[-1] != sample.state):
            visited.append(sample.state)
    return visited


def names(states):
    return " ".join(STATES[state] for state in states)


async def start(h, n=24):
    """Reset, write N if it differs from its reset value, and wait for lock."""
    await h.reset()
    if n != 24:
        h.write(0, n)
    first = len(h.samples)
    cycles = await h.run_until(lambda sample: sample.lock == 1, START_LIMIT - RELEASE_EDGES)
    if h.check(cycles is not None, "no lock within %d cycles of reset release" % START_LIMIT):
        cycles += RELEASE_EDGES
        h.dut._log.info("N %d: lock %.3f us after reset release", n, cycles * REF_PS * 1e-6)
    return cycles, h.samples[first:]


async def hold_lock(h, cycles, what):
    """Lock stays asserted for the given cycles; returns the time errors seen."""
    errors = []
    for _ in range(cycles):
        sample = await h.cycle_once()
        errors.append(h.plant.error)
        if not h.check(sample.lock == 1, "lock dropped %s" % what):
            break
    return errors


def check_start(h, n, cycles, samples):
    """State order, kept band and locked time error of one start-up."""
    visited = states_of(samples)
    order = [state for state in visited if state != RESET]
    h.check(order == sorted(order) and order[-1:] == [TRACK]
            and all(state in order for state in (BAND, FINE, ALIGN, ACQUIRE)),
            "start-up went %s" % names(visited))
    if cycles is not None:
        check_band(h, n)


def check_band(h, n):
    band = h.last.coarse
    expected = h.plant.target_band(n)
    h.check(h.plant.in_band(band, n), "N %d locked in band %d, whose range misses the target"
            % (n, band))
    h.check(expected is not None and abs(band - expected) <= 1,
            "N %d locked in band %d, the smallest qualifying band is %s" % (n, band, expected))


async def locked_errors(h, n):
    errors = await hold_lock(h, HELD_CYCLES, "while tracking at N %d" % n)
    if len(errors) == HELD_CYCLES:
        rms = math.sqrt(sum(e * e for e in errors) / len(errors))
        peak = max(abs(e) for e in errors)
        h.dut._log.info("N %d: time error %.2f ps rms, %.2f ps peak", n, rms * 1e12, peak * 1e12)
        h.check(rms < 3e-12 and peak < 15e-12,
                "N %d: time error %.2f ps rms, %.2f ps peak while locked"
                % (n, rms * 1e12, peak * 1e12))


async def cold_start(dut, n, seed):
    h = Harness(dut, seed=seed)
    cycles, samples = await start(h, n)
    check_start(h, n, cycles, samples)
    if cycles is not None:
        await locked_errors(h, n)
    h.finish()


@cocotb.test()
async def cold_start_n16(dut):
    await cold_start(dut, 16, seed=16)


@cocotb.test()
async def cold_start_n24(dut):
    await cold_start(dut, 24, seed=24)


@cocotb.test()
async def cold_start_n28(dut):
    await cold_start(dut, 28, seed=28)


@cocotb.test()
async def cold_start_band_edge(dut):
    """Target 0.6 of a fine span above and below the middle of band 30 at N = 24."""
    runs = []
    for fraction in (1.1, -0.1):
        h = Harness(dut, params=centred_parameters(24, 30, fraction), seed=7)
        runs.append(h)
        cycles, samples = await start(h, 24)
        check_start(h, 24, cycles, samples)
        if cycles is not None:
            await locked_errors(h, 24)
    finish_all(runs)


async def band_step(dut, span, seed):
    """Locked in band 30, then the ring cooled and warmed until the accumulator reaches a rail."""
    runs = []
    for cooling in (True, False):
        h = Harness(dut, params=centred_parameters(24, 30, start_fine(span, cooling) / 1023, span),
                    seed=seed + len(runs))
        runs.append(h)
        await drift_across_band(h, -1 if cooling else 1)
    finish_all(runs)


def start_fine(span, cooling):
    """Fine code of the target in band 30 that start-up keeps nearest the rail the drift heads for.

    BAND tries fine 768 and keeps the fastest band that is still slow there, so band 30 is kept
    for a target between 768 less one band step and 768.
    """
    if cooling:
        return 740
    return 768 - 1023 / span + 24


async def drift_across_band(h, direction):
    await h.reset()
    cycles = await h.run_until(lambda sample: sample.lock == 1, START_LIMIT - RELEASE_EDGES)
    if not h.check(cycles is not None, "no lock within %d cycles of reset release" % START_LIMIT):
        return
    if not h.check(h.last.coarse == 30, "locked in band %d, not 30" % h.last.coarse):
        return
    first = len(h.samples)

    from moisa.logic import step_units

    # the drift stays at half of what the accumulator can follow. at the reset gains the walk to
    # the rail would take about 60000 cycles, so the run tracks with KP 8, KI 2 instead
    h.write(1, (DRIFT_KI << 4) | DRIFT_KP)
    rate_c = DRIFT_SHARE * step_units(DRIFT_KI, 24) / 1024 * h.plant.lsb_in_c(30)
    temperature = 0.0
    stepped = None
    for count in range(DRIFT_LIMIT):
        temperature += direction * rate_c
        h.plant.warm(temperature)
        sample = await h.cycle_once()
        if not h.check(sample.lock == 1, "lock dropped %.2f C into the drift" % temperature):
            break
        if stepped is None and sample.coarse != 30:
            stepped = count
            h.dut._log.info("band %d after %d cycles of drift, %.2f C", sample.coarse, count,
                            temperature)
        if stepped is not None and count - stepped == AFTER_BAND_STEP:
            break
    h.check(stepped is not None, "no band step within %d cycles of drift, fine %d"
            % (DRIFT_LIMIT, h.last.fine))

    after = h.samples[first:]
    target = 30 - direction
    bands = [sample.coarse for sample in after]
    steps = sum(1 for old, new in zip(bands, bands[1:]) if old != new)
    h.check(bands[0] == 30 and bands[-1] == target and steps == 1,
            "band went %s after lock, not once from 30 to %d"
            % (" ".join(str(band) for band in sorted(set(bands))), target))
    h.check(any(sample.state == ACQUIRE for sample in after), "the band step passed no gear")
    h.check(all(sample.state in (ACQUIRE, TRACK) for sample in after),
            "the band step left the gears: %s" % names(states_of(after)))
    h.check(all(sample.start_err == 0 for sample in after), "start_err raised by the band step")
    h.check(after[-1].state == TRACK and 16 <= after[-1].fine <= 1007,
            "after the band step: %s, fine %d" % (STATES[after[-1].state], after[-1].fine))


@cocotb.test()
async def reband_step_512(dut):
    """Fine span of two coarse steps, so the band step is its reset value."""
    await band_step(dut, 2.0, seed=8)


@cocotb.test()
async def reband_step_715(dut):
    """Band step of a fine span 1.43 coarse steps wide, 30% band overlap."""
    await band_step(dut, 1.43, seed=9)


async def calibration_fails(h, n, limit):
    await h.reset()
    if n != 24:
        h.write(0, n)
    cycles = await h.run_until(lambda sample: sample.start_err == 1, limit)
    if not h.check(cycles is not None, "no start_err within %d cycles" % limit):
        return
    await h.run(4)
    h.check(h.last.state == HOLD, "parked in %s, not HOLD" % STATES[h.last.state])
    parked = h.last.codes
    for _ in range(100):
        sample = await h.cycle_once()
        h.check(sample.state == HOLD and sample.start_err == 1 and sample.lock == 0,
                "left the park: %s, start_err %d, lock %d"
                % (STATES[sample.state], sample.start_err, sample.lock))
        h.check(sample.codes == parked, "codes moved while parked")


@cocotb.test()
async def calibration_too_fast(dut):
    """Every band faster than 4 GHz: the band search fails and RESTART fails again."""
    h = Harness(dut, params=nominal_parameters(0.5), seed=3)
    await calibration_fails(h, 16, 400)
    h.write(2, 0x80)
    await h.run(3)
    h.check(h.last.start_err == 0, "RESTART left start_err set")
    h.check(h.last.state in (BIAS, BAND), "RESTART went to %s" % STATES[h.last.state])
    cycles = await h.run_until(lambda sample: sample.start_err == 1, 400)
    h.check(cycles is not None, "no start_err after RESTART")
    h.finish()


@cocotb.test()
async def calibration_too_slow(dut):
    """Every band slower than 7 GHz: the fine search rails at the fastest band."""
    h = Harness(dut, params=nominal_parameters(1.6), seed=4)
    await calibration_fails(h, 28, 800)
    h.finish()


@cocotb.test()
async def hold_relock(dut):
    h = Harness(dut, seed=11)
    cycles, _ = await start(h, 24)
    if cycles is None:
        h.finish()
    await h.run(100)
    kept = h.last.codes
    h.write(2, 1)
    entered = await h.run_until(lambda sample: sample.state == HOLD, 3)
    h.check(entered is not None, "MODE 1 did not enter HOLD")
    held = h.last.codes
    h.check(held[0] == kept[0], "band moved on entering HOLD")
    for _ in range(100):
        sample = await h.cycle_once()
        h.check(sample.state == HOLD and sample.codes == held, "codes moved in HOLD")

    h.write(2, 0)
    first = len(h.samples)
    cycles = await h.run_until(lambda sample: sample.lock == 1 and sample.state == TRACK,
                               RELOCK_LIMIT)
    visited = states_of(h.samples[first:])
    h.check(visited[:1] == [HOLD] and visited[1:] == [ALIGN, ACQUIRE, TRACK],
            "relock went %s" % names(visited))
    h.check(all(sample.coarse == held[0] for sample in h.samples[first:]),
            "kept band not used on relock")
    if h.check(cycles is not None, "no relock within 1 us of leaving HOLD"):
        h.dut._log.info("relock %.3f us after MODE 0", cycles * REF_PS * 1e-6)
        await hold_lock(h, 200, "after relock")
    h.finish()


@cocotb.test()
async def bypass(dut):
    h = Harness(dut, seed=12)
    cycles, _ = await start(h, 24)
    if cycles is None:
        h.finish()
    await h.run(50)
    h.write(2, 2)
    await h.run(2)
    h.check(h.last.sel_ref == 1, "MODE 2 did not set sel_ref")
    first = len(h.samples)
    await hold_lock(h, 300, "in bypass")
    codes = {sample.codes for sample in h.samples[first:]}
    h.check(len(codes) > 1, "codes stood still in bypass")
    h.check(all(sample.state == TRACK for sample in h.samples[first:]), "left TRACK in bypass")
    h.write(2, 0)
    await h.run(2)
    h.check(h.last.sel_ref == 0, "MODE 0 did not clear sel_ref")
    await hold_lock(h, 100, "after bypass")
    h.finish()


async def reach(h, state, extra, n):
    """From a fresh start, runs until the next edge is the state's edge number `extra`."""
    if state == TRACK:
        cycles, _ = await start(h, n)
    else:
        await h.reset()
        if n != 24:
            h.write(0, n)
        cycles = await h.run_until(lambda sample: h.next_state() == state, 600)
    if not h.check(cycles is not None, "%s not reached" % STATES[state]):
        return False
    await h.run(extra)
    return True


async def stop_and_return(h, level):
    """Reference stopped at `level` for 24 edges; checks the loss, STATUS during the outage, the
    hold and the way back, within the relock budget where the codes are kept."""
    h.check(h.last.ref_lost == 0, "ref_lost set before the reference stopped")
    # a re-band holds the lock flag through its gears
    reband = h.last.state in (ACQUIRE, TRACK) and h.port is not None and bool(h.port.q.reband)
    before = await h.stop_reference(level, missed=24)
    stopped_in = before.state
    level_name = "high" if level else "low"
    check_outage(h, before, level_name)

    if stopped_in == BIAS:
        first = len(h.samples)
        cycles = await h.run_until(lambda sample: sample.lock == 1, START_LIMIT)
        visited = states_of(h.samples[first:])
        h.check(BAND in visited and visited[-1:] == [TRACK], "stop in BIAS went on %s" % names(visited))
        h.check(cycles is not None, "no lock within 4 us after a stop in BIAS")
        return

    entered = await h.run_until(lambda sample: sample.state == HOLD, 4)
    if not h.check(entered is not None, "no HOLD after the reference returned"):
        return
    came_from = h.samples[-2].state if len(h.samples) > 1 else stopped_in
    held = h.last.codes
    left = await h.run_until(lambda sample: sample.state != HOLD or sample.codes != held, 20)
    if not h.check(left is not None and h.last.state != HOLD,
                   "codes moved in HOLD or HOLD lasted 20 cycles after the return"):
        return
    h.check(h.samples[-2].lost_sync == 0,
            "HOLD ended while the reference-domain copy of ref_lost was set")

    first = len(h.samples) - 1
    if came_from == TRACK or reband:
        what = "a re-band" if reband else "TRACK"
        cycles = await h.run_until(lambda sample: sample.lock == 1 and sample.state == TRACK,
                                   RELOCK_LIMIT)
        visited = states_of(h.samples[first:])
        h.check(visited[:2] == [ALIGN, ACQUIRE], "hold from %s resumed %s" % (what, names(visited)))
        h.check(all(sample.coarse == held[0] for sample in h.samples[first:]),
                "band not kept through a hold from %s" % what)
        if h.check(cycles is not None, "no relock within 1 us after a hold from %s" % what):
            h.dut._log.info("relock %.3f us after a hold from %s", cycles * REF_PS * 1e-6, what)
    else:
        cycles = await h.run_until(lambda sample: sample.lock == 1, START_LIMIT)
        visited = states_of(h.samples[first:])
        h.check(visited[:1] == [BAND], "hold from %s resumed %s"
                % (STATES[came_from], names(visited)))
        h.check(cycles is not None, "no lock within 4 us after a hold from %s" % STATES[came_from])


def check_outage(h, before, level_name):
    """Loss within LOST_MON_PERIODS, codes frozen, and the flags and STATUS current while lost."""
    stopped_in = before.state
    missing = before.time_ps - HALF_PS + REF_PS
    lost = [rise for rise, values, _ in h.mon_log if rise > missing and values["ref_lost"] == 1]
    if h.check(lost, "ref_lost did not rise while the reference was stopped %s in %s"
               % (level_name, STATES[stopped_in])):
        periods = (lost[0] - missing) * 1e-12 / h.plant.mon_period()
        h.dut._log.info("stopped %s in %s: ref_lost %.2f mon periods after the first missing edge",
                        level_name, STATES[stopped_in], periods)
        h.check(periods <= LOST_MON_PERIODS,
                "stopped %s in %s: ref_lost rose %.2f mon periods after the first missing edge"
                % (level_name, STATES[stopped_in], periods))
        status = [values["cfg_rdata"] for rise, values, _ in h.mon_log if rise >= lost[0]]
        expected = 0x10 | (before.start_err << 5) | (before.sel_ref << 6) | stopped_in
        h.check(status and all(value == expected for value in status),
                "stopped %s in %s: STATUS read %s during the outage, not %02x"
                % (level_name, STATES[stopped_in],
                   " ".join("%02x" % value for value in sorted(set(status))), expected))
    frozen = all(values["coarse"] == before.coarse and values["fine"] == before.fine
                 and values["prop"] == before.prop for _, values, _ in h.mon_log)
    h.check(frozen, "codes moved while the reference was stopped")


async def reference_stop(dut, state, extras, n=24, bypass_mode=False, seed=21):
    """The reference stopped high and then low, `extra` cycles into the state, for each extra."""
    runs = []
    for extra in extras:
        for level in (1, 0):
            h = Harness(dut, seed=seed + len(runs))
            runs.append(h)
            if not await reach(h, state, extra, n):
                continue
            if bypass_mode:
                h.write(2, 2)
                await h.run(20)
            await stop_and_return(h, level)
            if bypass_mode:
                h.check(all(sample.sel_ref == 1 for sample in h.samples[-50:]),
                        "sel_ref dropped in bypass")
    finish_all(runs)


@cocotb.test()
async def reference_stop_band(dut):
    await reference_stop(dut, BAND, [5], n=16)


@cocotb.test()
async def reference_stop_fine(dut):
    await reference_stop(dut, FINE, [20], n=28)


@cocotb.test()
async def reference_stop_align(dut):
    await reference_stop(dut, ALIGN, [0, 1, 2], seed=30)


@cocotb.test()
async def reference_stop_acquire(dut):
    await reference_stop(dut, ACQUIRE, [5])


@cocotb.test()
async def reference_stop_track(dut):
    await reference_stop(dut, TRACK, [50])


@cocotb.test()
async def reference_stop_bypass(dut):
    await reference_stop(dut, TRACK, [20], bypass_mode=True)


@cocotb.test()
async def reference_stop_reset(dut):
    """The reference stops inside the reset synchroniser, and start-up runs on its return."""
    runs = []
    for level in (1, 0):
        h = Harness(dut, seed=40 + level)
        runs.append(h)
        await h.reset(stop_level=level)
        h.check(h.mon_log, "no mon edge while the reference was stopped")
        for rise, values, _ in h.mon_log:
            h.check(values["ref_lost"] == 1 and values["lock"] == 0 and values["cfg_rdata"] == 0x10,
                    "stopped in RESET: ref_lost %s, lock %s, STATUS %s"
                    % (values["ref_lost"], values["lock"], values["cfg_rdata"]))
        first = len(h.samples)
        cycles = await h.run_until(lambda sample: sample.lock == 1, START_LIMIT)
        visited = states_of(h.samples[first:])
        h.check(visited[:2] == [BIAS, BAND] and visited[-1:] == [TRACK],
                "start-up after a stop in RESET went %s" % names(visited))
        h.check(cycles is not None, "no lock within 4 us after a stop in RESET")
    finish_all(runs)


@cocotb.test()
async def reset_without_reference(dut):
    """Reset released with no reference: the ring runs, ref_lost stays high and the multiplexer
    keeps the oscillator. Start-up runs once the reference comes, and bypass can then be taken."""
    h = Harness(dut, seed=46)
    h.set_inputs_idle()
    dut.rst_n.value = 0
    await Timer(HALF_PS, "ps")
    h.start_mon_clock()
    h.mon_log = []
    h.watching = True
    await Timer(10 * REF_PS, "ps")
    values, _ = decode(h.handles)
    h.check(values["bias_en"] == 0 and not h.mon_log, "bias_en %s and %d mon edges in reset"
            % (values["bias_en"], len(h.mon_log)))

    h.mon_log = []
    dut.rst_n.value = 1
    await Timer(40 * REF_PS, "ps")
    h.watching = False
    h.check(len(h.mon_log) >= 20, "%d mon edges in 40 reference periods without a reference"
            % len(h.mon_log))
    for rise, values, _ in h.mon_log:
        h.check(values["bias_en"] == 1 and values["bias_bypass"] == 1 and values["ref_lost"] == 1
                and values["force_dco"] == 1 and values["sel_ref"] == 0 and values["lock"] == 0,
                "without a reference at %d ps: bias_en %s, bias_bypass %s, ref_lost %s, force_dco %s, "
                "sel_ref %s, lock %s" % (rise, values["bias_en"], values["bias_bypass"], values["ref_lost"],
                                         values["force_dco"], values["sel_ref"], values["lock"]))

    h.in_reset = True
    for _ in range(RELEASE_EDGES):
        await h.cycle_once()
    h.in_reset = False
    logic, reason = reference_logic()
    if logic is None:
        h.fail(reason)
        h.finish()
    h.port = logic()
    first = len(h.samples)
    cycles = await h.run_until(lambda sample: sample.lock == 1, START_LIMIT)
    visited = states_of(h.samples[first:])
    h.check(visited[:2] == [BIAS, BAND] and visited[-1:] == [TRACK],
            "start-up after a release without a reference went %s" % names(visited))
    h.check(cycles is not None, "no lock within 4 us of the reference's first edge")
    h.write(2, 2)
    await h.run(2)
    h.check(h.last.sel_ref == 1, "MODE 2 did not set sel_ref")
    h.finish()


@cocotb.test()
async def reference_stop_bias(dut):
    await reference_stop(dut, BIAS, [13], seed=44)


@cocotb.test()
async def reference_stop_hold(dut):
    """The reference stops in a hold written from TRACK, and MODE 0 later relocks in 1 us."""
    runs = []
    for level in (1, 0):
        h = Harness(dut, seed=46 + level)
        runs.append(h)
        cycles, _ = await start(h, 20)
        if cycles is None:
            continue
        await h.run(50)
        h.write(2, 1)
        await h.run(10)
        held = h.last.codes
        if not h.check(h.last.state == HOLD, "MODE 1 did not enter HOLD"):
            continue
        before = await h.stop_reference(level)
        check_outage(h, before, "high" if level else "low")
        await h.run(40)
        h.check(all(sample.state == HOLD and sample.codes == held for sample in h.samples[-40:]),
                "MODE 1 hold left or its codes moved after the reference returned")
        h.write(2, 0)
        await relock_after(h, "a hold with the reference stopped", held[0])
    finish_all(runs)


async def relock_after(h, what, band):
    """Lock in TRACK within the relock budget through ALIGN and ACQUIRE, on the kept band."""
    first = len(h.samples)
    cycles = await h.run_until(lambda sample: sample.lock == 1 and sample.state == TRACK,
                               RELOCK_LIMIT)
    visited = [state for state in states_of(h.samples[first:]) if state != HOLD]
    h.check(visited[:3] == [ALIGN, ACQUIRE, TRACK], "relock after %s went %s" % (what, names(visited)))
    h.check(all(sample.coarse == band for sample in h.samples[first:]),
            "band not kept through %s" % what)
    if h.check(cycles is not None, "no relock within 1 us after %s" % what):
        h.dut._log.info("relock %.3f us after %s", cycles * REF_PS * 1e-6, what)
    return cycles


REBAND_FINE = 60
REBAND_LIMIT = 3000


async def reach_reband(h):
    """Locked in band 30 near its low rail, then warmed until the first re-band starts."""
    await h.reset()
    cycles = await h.run_until(lambda sample: sample.lock == 1, START_LIMIT - RELEASE_EDGES)
    if not h.check(cycles is not None, "no lock within %d cycles of reset release" % START_LIMIT):
        return False
    if not h.check(h.last.coarse == 30, "locked in band %d, not 30" % h.last.coarse):
        return False
    from moisa.logic import step_units

    h.write(1, (DRIFT_KI << 4) | DRIFT_KP)
    rate_c = DRIFT_SHARE * step_units(DRIFT_KI, 24) / 1024 * h.plant.lsb_in_c(30)
    temperature = 0.0
    for _ in range(REBAND_LIMIT):
        temperature += rate_c
        h.plant.warm(temperature)
        sample = await h.cycle_once()
        if not h.check(sample.lock == 1, "lock dropped %.2f C into the drift" % temperature):
            return False
        if sample.coarse != 30:
            h.dut._log.info("re-band to %d after %.2f C", sample.coarse, temperature)
            return True
    h.check(False, "no re-band within %d cycles of drift" % REBAND_LIMIT)
    return False


def reband_parameters():
    return centred_parameters(24, 30, REBAND_FINE / 1023, 1.43)


@cocotb.test()
async def reference_stop_reband(dut):
    """The reference stops in a re-band's ACQUIRE, which resumes with the stepped band."""
    h = Harness(dut, params=reband_parameters(), seed=48)
    if await reach_reband(h):
        await h.run(5)
        h.check(h.last.state == ACQUIRE and h.port is not None and h.port.q.reband,
                "not in the re-band's ACQUIRE five cycles after the band step")
        await stop_and_return(h, 1)
    h.finish()


@cocotb.test()
async def hold_during_reband(dut):
    """MODE 1 written in a re-band's ACQUIRE keeps the stepped band and accumulator."""
    h = Harness(dut, params=reband_parameters(), seed=49)
    if await reach_reband(h):
        await h.run(5)
        stepped = h.last.coarse
        h.write(2, 1)
        entered = await h.run_until(lambda sample: sample.state == HOLD, 3)
        if h.check(entered is not None, "MODE 1 in a re-band did not enter HOLD"):
            held = h.last.codes
            h.check(held[0] == stepped, "band %d in HOLD, the re-band stepped to %d"
                    % (held[0], stepped))
            await h.run(30)
            h.check(all(sample.state == HOLD and sample.codes == held
                        for sample in h.samples[-30:]), "codes moved in a hold from a re-band")
            h.write(2, 0)
            await relock_after(h, "a hold in a re-band", stepped)
    h.finish()


async def miss_one_edge(h, late, limit=400):
    """One reference edge missed, at the first edge whose next divided edge lands more than
    1 ps after (late) or before the returning reference edge; the sample before the miss."""
    def wanted(plant):
        error = plant.model.x - plant.model.reference
        return int(error > 1e-12 if late else error < -1e-12)

    for _ in range(limit):
        sample = await h.cycle_once(missed=wanted)
        if h.pending_skip:
            return sample
    return None


async def missing_edge(dut, n, seed):
    """A single missing reference edge while locked, with the next divided edge just before
    and just after the returning reference edge. After it, the detector is either in step or
    a whole period out, and then the lost lock must come back within the relock budget."""
    h = Harness(dut, seed=seed)
    cycles, _ = await start(h, n)
    if cycles is None:
        h.finish()
    await h.run(100)
    for late in (False, True):
        side = "after" if late else "before"
        before = await miss_one_edge(h, late)
        if not h.check(before is not None, "no divided edge %s the reference edge in 400 cycles"
                       % side):
            break
        await h.cycle_once()
        h.check(h.plant.period_out == late, "detector %s after an edge missed with the divided "
                "edge %s" % ("in step" if late else "a period out", side))
        first = len(h.samples) - 1
        dropped = await h.run_until(lambda sample: sample.lock == 0, 130)
        if dropped is None:
            h.check(not late, "lock held with the detector a period out")
            h.dut._log.info("N %d, divided edge %s: lock held", n, side)
        else:
            drop = len(h.samples) - 1
            cycles = await relock_after(h, "a lost lock at N %d" % n, before.coarse)
            if cycles is not None:
                total = len(h.samples) - first
                h.dut._log.info("N %d, divided edge %s: lock dropped %d cycles after the "
                                "missing edge and back %d cycles later, %.3f us in all",
                                n, side, drop - first, cycles, total * REF_PS * 1e-6)
        await h.run(200)
        h.check(h.last.lock == 1 and h.last.state == TRACK, "not locked 200 cycles on")
    h.finish()


@cocotb.test()
async def missing_edge_n16(dut):
    await missing_edge(dut, 16, seed=56)


@cocotb.test()
async def missing_edge_n24(dut):
    await missing_edge(dut, 24, seed=57)


@cocotb.test()
async def missing_edge_n28(dut):
    await missing_edge(dut, 28, seed=58)


@cocotb.test()
async def parked_rerun(dut):
    """A detector stuck on one sign walks the accumulator to a rail twice, and the second
    failed re-band parks the loop with start_err. A stop in the parked HOLD restarts the count,
    and 1024 good edges later start-up reruns from BAND, with start_err set until its gears hand
    over to TRACK."""
    from moisa.logic import STEADY_EDGES

    h = Harness(dut, seed=59)
    cycles, _ = await start(h, 24)
    if cycles is None:
        h.finish()
    await h.run(50)
    h.forced = (1, 0)
    parked = await h.run_until(lambda sample: sample.state == HOLD, 2000)
    h.forced = None
    if not h.check(parked is not None and h.last.start_err == 1,
                   "two failed re-bands did not park"):
        h.finish()
    held = h.last.codes

    await h.run(500)
    before = await h.stop_reference(1)
    check_outage(h, before, "high")
    first = len(h.samples)
    rerun = await h.run_until(lambda sample: sample.state != HOLD, STEADY_EDGES + 100)
    if h.check(rerun is not None, "parked HOLD not rerun after %d cycles" % (STEADY_EDGES + 100)):
        after = h.samples[first:]
        h.check(all(sample.codes == held for sample in after[:-1]), "codes moved while parked")
        steady = 1 + max((index for index, sample in enumerate(after) if sample.lost_sync == 1),
                         default=-1)
        h.check(len(after) - 1 - steady == STEADY_EDGES and h.last.state == BAND,
                "rerun in %s %d edges after the reference-domain ref_lost cleared, not %d"
                % (STATES[h.last.state], len(after) - 1 - steady, STEADY_EDGES))
    first = len(h.samples)
    cycles = await h.run_until(lambda sample: sample.lock == 1, START_LIMIT)
    if h.check(cycles is not None, "no lock within 4 us of the rerun"):
        h.dut._log.info("rerun locked %.3f us after it started", cycles * REF_PS * 1e-6)
        flags = [(sample.state, sample.start_err) for sample in h.samples[first:]]
        h.check(all(err == (state != TRACK) for state, err in flags),
                "start_err not set exactly until the rerun reached TRACK")
    h.finish()


@cocotb.test()
async def write_n_locked(dut):
    h = Harness(dut, seed=13)
    cycles, _ = await start(h, 24)
    if cycles is None:
        h.finish()
    await h.run(50)

    h.write(0, 28)
    first = len(h.samples)
    await h.run(3)
    cycles = await h.run_until(lambda sample: sample.lock == 1, START_LIMIT - 3)
    visited = states_of(h.samples[first:])
    h.check(BAND in visited[:3] and BIAS not in visited and FINE in visited,
            "a valid N write went %s" % names(visited))
    if not h.check(cycles is not None, "no lock within 4 us of writing N 28"):
        h.finish()
    check_band(h, 28)
    await h.run(50)

    for value in list(range(16)) + [29, 30, 31]:
        h.write(0, value)
        await h.run(3)
        readback = await h.read(0)
        h.check(readback == 28, "N %d written: N reads %s" % (value, readback))
        h.check(h.last.p == 12, "N %d written: p is %d" % (value, h.last.p))
        h.check(h.last.start_err == 1, "N %d written: start_err low" % value)
        h.check(h.last.state == TRACK and h.last.lock == 1,
                "N %d written: %s, lock %d" % (value, STATES[h.last.state], h.last.lock))
    await hold_lock(h, 100, "after the refused writes")
    h.finish()


@cocotb.test()
async def restart(dut):
    h = Harness(dut, seed=14)
    cycles, _ = await start(h, 16)
    if cycles is None:
        h.finish()
    await h.run(50)

    h.write(2, 3)
    await h.run(3)
    mode = await h.read(2)
    h.check(mode == 0, "MODE 3 written: MODE reads %s" % mode)
    h.check(h.last.start_err == 1, "MODE 3 written: start_err low")
    h.check(h.last.state == TRACK and h.last.lock == 1, "MODE 3 written: lock lost")

    h.write(2, 0x80)
    first = len(h.samples)
    await h.run(4)
    h.check(h.last.start_err == 0, "RESTART left start_err set")
    mode = await h.read(2)
    h.check(mode == 0, "register 2 reads %s after RESTART" % mode)
    cycles = await h.run_until(lambda sample: sample.lock == 1, START_LIMIT)
    visited = states_of(h.samples[first:])
    h.check(BAND in visited[:3] and BIAS not in visited, "RESTART went %s" % names(visited))
    h.check(cycles is not None, "no lock within 4 us of RESTART")
    h.finish()


@cocotb.test()
async def gains(dut):
    """Every KP and KI pair read back with its clamps, and lock held with the clamped gains."""
    h = Harness(dut, seed=15)
    cycles, _ = await start(h, 24)
    if cycles is None:
        h.finish()
    from moisa.logic import KI_RESET, KP_RESET

    readback = await h.read(1)
    h.check(readback == (KI_RESET << 4) | KP_RESET, "gains read %s after reset" % readback)
    for kp in range(16):
        for ki in range(8):
            h.write(1, (ki << 4) | kp)
            await h.run(1)
            readback = await h.read(1)
            used_kp, used_ki = clamped_gains(kp, ki)
            h.check(readback == (used_ki << 4) | used_kp,
                    "KP %d KI %d read back as %s" % (kp, ki, readback))
            errors = await hold_lock(h, 60, "with KP %d KI %d" % (kp, ki))
            if len(errors) < 60:
                h.finish()
    h.finish()


@cocotb.test()
async def reset_values(dut):
    """Reset values with no clock, the first states after release, and an asynchronous reset."""
    from moisa.logic import BIAS_CYCLES, KI_RESET, KP_RESET, N_RESET

    h = Harness(dut, seed=17)
    h.set_inputs_idle()
    dut.rst_n.value = 0
    await Timer(5 * REF_PS, "ps")
    check_reset_values(h, "with no clock")
    for addr, expected in ((0, N_RESET), (1, (KI_RESET << 4) | KP_RESET), (2, 0)):
        dut.cfg_addr.value = addr
        await Timer(100, "ps")
        value = str(dut.cfg_rdata.value)
        h.check(value == format(expected, "08b"), "register %d reads %s in reset" % (addr, value))
    dut.cfg_addr.value = 3
    await Timer(100, "ps")

    await h.reset()
    first = len(h.samples)
    await h.run(BIAS_CYCLES + 24)
    visited = states_of(h.samples[first:])
    h.check(visited in ([BIAS, BAND], [RESET, BIAS, BAND]), "after release went %s" % names(visited))
    h.check(all(sample.ref_lost == 0 for sample in h.samples[-10:]),
            "ref_lost did not clear with the reference running")

    reached = await h.run_until(lambda sample: sample.state == FINE, 600)
    h.check(reached is not None, "FINE not reached")
    dut.ref_clk.value = 1
    await Timer(HALF_PS // 2, "ps")
    dut.rst_n.value = 0
    await Timer(100, "ps")
    check_reset_values(h, "after an asynchronous reset in FINE")
    h.finish()


def check_reset_values(h, when):
    values, unknown = decode(h.handles)
    h.check(not unknown, "unknown outputs %s: %s" % (when, ", ".join(unknown)))
    for name, expected in RESET_CODES.items():
        h.check(values[name] == expected, "%s is %s %s" % (name, values[name], when))
    if values["cfg_rdata"] is not None:
        h.check(values["cfg_rdata"] & 0x6F == 0, "STATUS reads %02x %s" % (values["cfg_rdata"], when))


# start-up and relock at the model sweep's own cases, on the corner's measured block values
CORNER_BLOCKS = Path(__file__).resolve().parents[1] / "cases" / "corner_blocks.json"
SWEEP_PHASES = 256
SETTLED_CYCLES = 200
HOLD_RAMP_CYCLES = 100


def corner_parameters(corner):
    return json.loads(CORNER_BLOCKS.read_text())["corners"][corner]


async def corner_startups(dut, cases):
    """Start-up of each (corner, N, release phase of 256, seed) with the sweep's seed."""
    from benches.model_scenarios import STARTUP_LIMIT, case_seed as _seed

    runs = []
    for corner, n, phase, seed in cases:
        h = Harness(dut, params=corner_parameters(corner), seed=_seed(1, n, phase, seed),
                    phase=phase / SWEEP_PHASES, reserve=STARTUP_LIMIT)
        runs.append(h)
        cycles, samples = await start(h, n)
        check_start(h, n, cycles, samples)
        if cycles is not None:
            dut._log.info("%s N %d phase %d seed %d: lock %.3f us", corner, n, phase, seed,
                          cycles * REF_PS * 1e-6)
            await hold_lock(h, HELD_CYCLES, "after start-up at %s N %d" % (corner, n))
    finish_all(runs)


async def corner_relocks(dut, cases):
    """Relock of each (corner, N, release phase, drift in C, seed) after a hold in which the
    ring drifts; the hold is shorter than the model's 100 us, since the frozen codes see only
    the drift and the release phase."""
    from benches.model_scenarios import HOLD_CYCLES, RELOCK_LIMIT as MODEL_RELOCK, SETTLE_CYCLES, case_seed as _seed

    runs = []
    for corner, n, phase, drift_c, seed in cases:
        h = Harness(dut, params=corner_parameters(corner), seed=_seed(2, n, seed),
                    reserve=SETTLE_CYCLES + HOLD_CYCLES + MODEL_RELOCK)
        runs.append(h)
        cycles, _ = await start(h, n)
        if cycles is None:
            continue
        await h.run(SETTLED_CYCLES)
        band = h.last.coarse
        h.write(2, 1)
        entered = await h.run_until(lambda sample: sample.state == HOLD, 3)
        h.check(entered is not None, "MODE 1 did not enter HOLD")
        for count in range(1, HOLD_RAMP_CYCLES + 1):
            h.plant.warm(drift_c * count / HOLD_RAMP_CYCLES)
            await h.cycle_once()
        h.plant.model.theta = (h.plant.model.theta + phase) % 1.0
        h.write(2, 0)
        what = "a hold at %s N %d with %+.1f C, release phase %.3f" % (corner, n, drift_c, phase)
        if await relock_after(h, what, band) is not None:
            await hold_lock(h, HELD_CYCLES, "after " + what)
    finish_all(runs)


@cocotb.test()
async def startup_finding_41(dut):
    await corner_startups(dut, [("ff_cold", 18, 103, 0)])


@cocotb.test()
async def startup_sweep_worst(dut):
    await corner_startups(dut, [("ff_cold", 18, 108, 0), ("tt", 19, 75, 1), ("ss_hot", 18, 19, 2),
                                ("ff_cold", 18, 137, 2)])


@cocotb.test()
async def relock_finding_42(dut):
    await corner_relocks(dut, [("ss_hot", 16, 6 / 64, 2.0, 0)])


@cocotb.test()
async def relock_sweep_worst(dut):
    await corner_relocks(dut, [("ss_hot", 18, 116 / 128, -0.5, 1), ("tt", 18, 88 / 128, 1.5, 0),
                               ("ss_hot", 17, 104 / 128, 2.0, 2), ("ff_cold", 16, 78 / 128, 2.0, 0)])
