import copy
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import signal

from moisa import logic, model


def datasheet_tt():
    """Test input typed from the datasheet's tt figures, not a measurement: bands from
    10.58 to 2.70 GHz, 8.25 fs a fine LSB, MSB 0.997 of 32 LSB, trip offset -0.2 ps,
    first divided edge -0.4 to +0.8 DCO periods at 6 GHz, ring walk 0.15 ps a cycle. The
    flicker corner and the ISF figures are placeholders."""
    lsb = 8.25e-15
    msb = 0.997
    top, bottom = 1 / 10.58e9, 1 / 2.70e9
    span = (31 * 32 * msb + 31) * lsb
    step = (bottom - top - span) / 63
    bands = [(top + b * step, top + b * step + span) for b in range(64)]
    return {
        "corner": "tt",
        "ref_period_s": 4e-9,
        "vdd": 0.7,
        "temp": 25,
        "band_period_s": bands,
        "lsb_s": lsb,
        "msb_to_32lsb": msb,
        "prop_to_lsb": 1.0,
        "detector_offset_s": -0.2e-12,
        "restart_delay_s": (-0.4 / 6e9, 0.8 / 6e9),
        "ring_white_dbc": -96.9,
        "ring_flicker_corner_hz": 1e6,
        "isf_rms": 0.4,
        "isf_dc": 0.05,
        "q_max_c": 1e-15,
        "reference_floor_dbc": -155.0,
    }


def lsb_per_cycle(params, n=24):
    plant = model.Plant(params, n, noise_on=False)
    return n * plant.slope[16]


@pytest.mark.parametrize("key", ["band_period_s", "detector_offset_s", "restart_delay_s", "ring_white_dbc", "temp"])
def test_missing_parameter_fails(key):
    params = datasheet_tt()
    del params[key]
    with pytest.raises(ValueError, match=key):
        model.check_parameters(params)


@pytest.mark.parametrize("change", [
    lambda p: p.update(band_period_s=p["band_period_s"][:63]),
    lambda p: p.update(band_period_s=[(t1, t0) for t0, t1 in p["band_period_s"]]),
    lambda p: p.update(band_period_s=[(np.nan, 1e-10)] + p["band_period_s"][1:]),
    lambda p: p.update(restart_delay_s=(1e-12, -1e-12)),
    lambda p: p.update(restart_delay_s=1e-12),
    lambda p: p.update(ref_period_s="4 ns"),
    lambda p: p.update(prop_to_lsb=0.0),
])
def test_garbled_parameters_fail(change):
    params = datasheet_tt()
    change(params)
    with pytest.raises(ValueError):
        model.check_parameters(params)


def test_period_follows_the_band_table():
    params = datasheet_tt()
    plant = model.Plant(params, 24, noise_on=False)
    t0, t1 = params["band_period_s"][20]
    assert plant.period(20, 0) == pytest.approx(t0, rel=1e-12)
    assert plant.period(20, 1023) == pytest.approx(t1, rel=1e-12)
    lsb = plant.period(20, 1) - plant.period(20, 0)
    assert lsb == pytest.approx(8.25e-15, rel=1e-9)
    assert plant.period(20, 32) - plant.period(20, 31) == pytest.approx((0.997 * 32 - 31) * lsb, rel=1e-6)
    assert plant.period(20, 100, 5) - plant.period(20, 100) == pytest.approx(2 * lsb, rel=1e-6)
    with pytest.raises(ValueError):
        plant.period(64, 0)


@pytest.mark.parametrize("error, sign", [(-0.1e-12, (1, 0)), (-0.3e-12, (0, 1)), (5e-12, (1, 0)), (-5e-12, (0, 1))])
def test_detector_trips_at_its_offset(error, sign):
    plant = model.Plant(datasheet_tt(), 24, noise_on=False)
    plant.running = True
    plant.x = error
    assert plant.edge(16, 500, 3) == sign
    assert plant.error == pytest.approx(error)


@pytest.mark.parametrize("last, error, sign", [
    ((5e-12, 5e-12), -0.5e-12, (1, 0)),
    ((5e-12, 5e-12), -0.7e-12, (0, 1)),
    ((-5e-12, -5e-12), 0.1e-12, (0, 1)),
    ((-5e-12, -5e-12), 0.3e-12, (1, 0)),
])
def test_detector_hysteresis_holds_the_last_sign(last, error, sign):
    # trip -0.2 ps, 0.8 ps apart: -0.6 ps after an up and +0.2 ps after a dn
    plant = model.Plant(dict(datasheet_tt(), detector_hysteresis_s=0.8e-12), 24, noise_on=False)
    plant.running = True
    for value in last:
        plant.x = value
        plant.edge(16, 500, 3)
    plant.x = error
    assert plant.edge(16, 500, 3) == sign


@pytest.mark.parametrize("phase", [0.25, 0.75])
def test_divider_restart_lands_inside_the_delay_range(phase):
    params = datasheet_tt()
    plant = model.Plant(params, 24, noise_on=False, phase=1 - phase)
    period = plant.period(16, 500)
    assert plant.edge(16, 500, 3, div_rst_n=0) == (0, 0)
    plant.theta = 1 - phase
    assert plant.edge(16, 500, 3, div_rst_n=1) == (0, 0)
    low, high = params["restart_delay_s"]
    expected = 24 * period - 4e-9 + low + phase * 1.2 * period
    plant.edge(16, 500, 3)
    assert plant.error == pytest.approx(expected, abs=1e-18)


def test_held_divider_gives_no_compare():
    plant = model.Plant(datasheet_tt(), 24, noise_on=False)
    plant.running = True
    plant.x = 3e-12
    assert plant.edge(16, 500, 3, div_rst_n=0) == (1, 0)
    assert plant.edge(16, 500, 3, div_rst_n=0) == (0, 0)
    assert np.isnan(plant.error)


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_step_response_corrects_after_two_cycles(step):
    params = datasheet_tt()
    plant = model.Plant(params, 24, noise_on=False)
    band, acc = model.lock_codes(plant)
    errors = model.step_response(params, 24, 4, 5, acc, band, step, 40)
    assert errors[0] == pytest.approx(step)
    assert abs(errors[1] - errors[0]) < 0.01e-12

    # constant sign from compare 0: the code at cycle j >= 1 is off by the kick and j accumulator steps,
    # within one LSB-cycle of shaper error and one of the unshaped start code
    per_lsb = lsb_per_cycle(params)
    expected = step - np.sign(step) * per_lsb * sum(0.25 + j / 128 for j in range(1, 40))
    assert errors[-1] == pytest.approx(expected, abs=2.1 * per_lsb)
    assert abs(errors[-1] - step) > 1.5e-12


def test_step_response_follows_a_stated_drift():
    params = datasheet_tt()
    plant = model.Plant(params, 24, noise_on=False)
    band, acc = model.lock_codes(plant)
    errors = model.step_response(params, 24, 4, 5, acc, band, 20e-12, 2, drift_s=0.1e-12)
    assert errors[1] - errors[0] == pytest.approx(0.1e-12, abs=0.01e-12)


@pytest.mark.parametrize("start_acc", [500.5, 10 * 1024, 1010 * 1024])
def test_step_response_refuses_a_bad_start(start_acc):
    with pytest.raises(ValueError):
        model.step_response(datasheet_tt(), 24, 4, 5, start_acc, 16, 20e-12, 10)


def test_lock_codes_hit_the_target():
    plant = model.Plant(datasheet_tt(), 20, noise_on=False)
    band, acc = model.lock_codes(plant)
    fine, fraction = divmod(acc, 1024)
    period = plant.period(band, fine) + fraction / 1024 * plant.slope[band]
    assert 20 * period == pytest.approx(4e-9, abs=20 * plant.slope[band])


@pytest.mark.parametrize("n", [16, 24, 28])
def test_tracker_follows_the_logic_in_track(n):
    params = datasheet_tt()
    loop, writes = model.start(params, n, seed=7)
    assert model.lock_from_reset(loop, writes) is not None
    for _ in range(40):
        loop.step()
    state = loop.logic.q
    assert state.shaped == logic.SHAPED_CYCLES and not state.reband
    tracker = model.Tracker(n, logic.KP_RESET, logic.KI_RESET, state.acc)
    tracker.carry = state.error
    rng = np.random.default_rng(1)
    # random signs, then runs long enough for the boosted kick
    for up in list(rng.integers(0, 2, 300)) + [1] * 70 + [0] * 70 + [1] * 20:
        out = loop.logic.step(up, 1 - up)
        assert tracker.step(up, 1 - up) == (out.fine, out.prop)
        assert tracker.decided == out.decided


def test_loop_starts_up_and_locks_without_noise():
    params = datasheet_tt()
    loop, writes = model.start(params, 24, noise_on=False)
    assert model.lock_from_reset(loop, writes) is not None
    assert loop.out.state == model.TRACK
    period = loop.plant.period(loop.out.coarse, loop.out.fine)
    assert abs(24 * period - 4e-9) < 3 * lsb_per_cycle(params)


def test_runs_and_drops():
    assert model.longest_run([1, 1, -1, -1, -1, 0, -1, 1]) == 3
    assert model.longest_run([-1, 1, 1, 1, 1, 1, -1]) == 5
    assert model.longest_run([0, 0, 0, 1]) == 1
    assert model.longest_run([0, 0]) == 0
    assert model.lock_drops([1, 1, 1, 0, 1, 0, 0]) == 2
    assert model.lock_drops([0, 0, 1, 1]) == 1
    assert model.lock_drops([1, 1, 1, 1]) == 0


@pytest.mark.parametrize("times", [[1e-6, 2.5e-6, 0.7e-6], [2.5e-6, 0.7e-6, 1e-6]])
def test_worst_time_is_the_largest(times):
    assert model.worst_us(times, 16.0) == pytest.approx(2.5)


def test_worst_time_of_a_miss_is_the_limit():
    assert model.worst_us([1e-6, None, 2e-6], 16.0) == 16.0


def first_order_gains(gain, tones, seed=0):
    rng = np.random.default_rng(seed)
    period = 4e-9
    result = []
    for frequency in tones:
        k = np.arange(model.TONE_CYCLES)
        reference = 0.2e-12 * np.sin(2 * np.pi * frequency * k * period)
        y = signal.lfilter([0, gain], [1, gain - 1], reference)
        y += 0.02e-12 * rng.standard_normal(k.size)
        result.append(abs(model.lock_in(y, reference, frequency, period)))
    return result


def test_bandwidth_estimator_on_a_first_order_loop():
    period = 4e-9
    gain = 0.08
    # |H| = g / |exp(jw) - 1 + g| = 1/sqrt(2)
    omega = np.arccos(1 - gain ** 2 / (2 * (1 - gain)))
    expected = omega / (2 * np.pi * period)
    tones = sorted({model.tone(f, period) for f in model.TONES_HZ})
    corner = model.corner_frequency(tones, first_order_gains(gain, tones))
    assert expected == pytest.approx(3.32e6, rel=0.01)
    assert corner == pytest.approx(expected, rel=0.05)


def test_lock_in_needs_whole_periods():
    with pytest.raises(ValueError):
        model.lock_in(np.zeros(1000), np.ones(1000), 1.001e6, 4e-9)


@pytest.mark.parametrize("gains, expected", [
    ([1.0, 1.1, 0.5, 0.3], 2e6 * 2 ** ((1.1 - 0.5 ** 0.5) / 0.6)),
    ([0.6, 0.5, 0.4, 0.3], 1e6),
    ([1.0, 1.0, 0.9, 0.8], 8e6),
])
def test_corner_frequency_interpolates_and_clamps(gains, expected):
    assert model.corner_frequency([1e6, 2e6, 4e6, 8e6], gains) == pytest.approx(expected, rel=1e-3)


def test_gain_candidates_cover_every_kp_with_its_ki_floor():
    candidates = model.gain_candidates()
    assert sorted({kp for kp, _ in candidates}) == list(range(3, 16))
    assert len(set(candidates)) == len(candidates) == 39
    for kp, ki in candidates:
        assert model.effective_gains(kp, ki) == (kp, ki)
    assert {ki for kp, ki in candidates if kp == 3} == {4, 5, 6}
    assert {ki for kp, ki in candidates if kp == 7} == {3, 4, 5}
    assert {ki for kp, ki in candidates if kp == 8} == {2, 3, 4}
    assert {ki for kp, ki in candidates if kp == 15} == {2, 3, 4}


def test_gain_choice_prefers_reset_gains_that_serve():
    good = {"bandwidth_hz": 3e6, "longest_run": 80, "error_rms_s": 0.6e-12}
    better = {"bandwidth_hz": 4e6, "longest_run": 60, "error_rms_s": 0.4e-12}
    reset = (logic.KP_RESET, logic.KI_RESET)
    assert model.choose_gains({reset: good, (6, 4): better}) == (reset, True)
    long_runs = dict(good, longest_run=130)
    assert model.choose_gains({reset: long_runs, (6, 4): better}) == ((6, 4), False)
    assert model.choose_gains({(6, 4): better, reset: long_runs}) == ((6, 4), False)
    wide = dict(better, bandwidth_hz=7e6)
    assert model.choose_gains({reset: long_runs, (6, 4): wide}) == (None, False)


def test_locked_run_gives_jitter_and_its_split():
    params = datasheet_tt()
    trace, _ = model.tracking_run(params, cycles=40000, seed=11)
    jitter = model.jitter_figures(trace, params)
    assert 0.1e-12 < jitter["jitter_rms_s"] < 5e-12
    assert jitter["lock_drops"] == 0
    assert jitter["split_rms_s"]["ring white"] > jitter["split_rms_s"]["reference"]
    parts = sum(value ** 2 for value in jitter["split_rms_s"].values())
    assert np.sqrt(parts) == pytest.approx(jitter["jitter_rms_s"], rel=0.25)


def test_closed_loop_follows_slow_modulation_and_rejects_fast():
    params = datasheet_tt()
    _, snapshot = model.tracking_run(params, cycles=10, seed=11)
    slow = abs(model.tone_response(snapshot, model.tone(0.5e6, 4e-9), 0.3e-12))
    fast = abs(model.tone_response(snapshot, model.tone(15e6, 4e-9), 0.3e-12))
    assert slow == pytest.approx(1.0, abs=0.15)
    assert fast < 0.5


def test_plant_ring_walk_matches_its_phase_noise():
    params = dict(datasheet_tt(), ring_flicker_corner_hz=0.0, detector_noise_s=0.0)
    plant = model.Plant(params, 24, seed=2)
    plant.reserve(2 ** 17)
    assert np.std(plant.sources["ring_white"]) == pytest.approx(0.150e-12, rel=0.02)
    assert not np.any(plant.sources["ring_flicker"])
    assert np.std(plant.sources["reference"]) == pytest.approx(0.179e-12, rel=0.02)


class ScriptedLogic:
    """Stand-in logic with a fixed sequence: locks lock_at cycles after reset, and after a
    hold is released passes ALIGN and ACQUIRE and locks relock_at cycles later."""

    def __init__(self, lock_at=300, relock_at=73, start_err_at=None):
        self.lock_at, self.relock_at, self.start_err_at = lock_at, relock_at, start_err_at
        self.cycle = 0
        self.released = None
        self.hold = False
        self.writes = []

    def write(self, addr, data):
        self.writes.append((addr, data))

    def set_ref_lost(self, lost):
        pass

    def step(self, up, dn):
        self.cycle += 1
        if self.writes:
            addr, data = self.writes.pop(0)
            if addr == 2:
                self.hold = data == 1
                self.released = None if self.hold else self.cycle
        state, lock = model.TRACK, int(self.lock_at is not None and self.cycle >= self.lock_at)
        if self.hold:
            state, lock = model.HOLD, 0
        elif self.released is not None:
            since = self.cycle - self.released + 1
            if since < self.relock_at:
                state, lock = (4 if since <= 3 else 5), 0
        start_err = int(self.start_err_at is not None and self.cycle >= self.start_err_at)
        return SimpleNamespace(coarse=16, fine=514, prop=3, p=8, div_rst_n=1, lock=lock,
                               start_err=start_err, state=state)


def scripted_loop(**script):
    plant = model.Plant(datasheet_tt(), 24, seed=1)
    return model.Loop(ScriptedLogic(**script), plant)


def test_lock_from_reset_counts_cycles():
    assert model.lock_from_reset(scripted_loop(lock_at=300), []) == 300
    assert model.lock_from_reset(scripted_loop(lock_at=None), [], limit=500) is None
    assert model.lock_from_reset(scripted_loop(lock_at=300, start_err_at=200), []) is None


@pytest.mark.parametrize("relock_at", [40, 73])
def test_relock_counts_from_the_release(relock_at):
    loop = scripted_loop(relock_at=relock_at)
    assert model.lock_from_reset(loop, []) == 300
    assert model.relock(loop, 0.5, 0.3, hold=50) == pytest.approx(relock_at * 4e-9)


def test_relock_that_never_comes_is_a_miss():
    loop = scripted_loop(relock_at=5000)
    model.lock_from_reset(loop, [])
    assert model.relock(loop, 0.0, 0.3, hold=50, limit=300) is None


def test_closed_loop_startup_reaches_track():
    time = model.startup_case(datasheet_tt(), 24, 1)
    assert time is not None and time < model.STARTUP_LIMIT * 4e-9


def test_warming_slows_the_ring():
    assert model.warmed(10.0) == pytest.approx(1 / (1 - 0.0066))
    assert model.warmed(-10.0) < 1 < model.warmed(1.0)
    assert model.warmed(10.0, -0.001) == pytest.approx(1 / 0.99)
    assert model.warmed(10.0, 0.001) < 1


def test_hold_drifts_two_degrees_at_the_ramp_rate():
    assert model.HOLD_CYCLES == 25000
    assert model.hold_drift_c(datasheet_tt()) == pytest.approx(2.0)
    assert model.hold_drift_c(datasheet_tt(), rate=50.0) == pytest.approx(5.0)


def test_relock_cases_hold_once_for_each_drift_and_release_at_every_phase(monkeypatch):
    held, released = [], []
    monkeypatch.setattr(model, "hold_loop", lambda loop, delta_c, per_c: held.append((delta_c, per_c)) or loop)
    monkeypatch.setattr(model, "release", lambda loop, phase: released.append(phase) or 1e-6)
    cases = model.relock_cases(dict(datasheet_tt(), frequency_per_c=-0.0005), 24)
    drifts = [0.0, 0.5, -0.5, 1.0, -1.0, 1.5, -1.5, 2.0, -2.0]
    assert held == [(pytest.approx(drift), -0.0005) for drift in drifts]
    phases = [k / model.RELOCK_PHASES for k in range(model.RELOCK_PHASES)]
    assert model.RELOCK_PHASES >= 128 and released == phases * len(drifts)
    assert [phase for _, phase, _ in cases] == list(range(model.RELOCK_PHASES)) * len(drifts)
    assert sorted({round(drift, 6) for drift, _, _ in cases}) == sorted(drifts)


def test_worst_case_is_the_longest_and_a_miss_beats_every_time():
    assert model._worst([(16, 3, 2e-6), (18, 103, 4.6e-6), (20, 7, 1e-6)])[:2] == (18, 103)
    assert model._worst([(20, 7, 1e-6), (18, 103, 4.6e-6), (16, 3, 2e-6)])[:2] == (18, 103)
    assert model._worst([(16, 3, 9e-6), (17, 5, None), (18, 1, 1e-6)])[:2] == (17, 5)


def test_largest_rate_tracked():
    clean = {"ramp_lock_drops": 0, "ramp_start_err": 0}
    dropped = dict(clean, ramp_lock_drops=2)
    parked = dict(clean, ramp_start_err=1)
    assert model.largest_rate({20.0: clean, 50.0: clean, 100.0: dropped, 200.0: clean}) == 50.0
    assert model.largest_rate({200.0: clean, 20.0: clean}) == 200.0
    assert model.largest_rate({20.0: parked, 50.0: clean}) == 0.0


def test_figures_need_the_measured_temperature_coefficient():
    with pytest.raises(ValueError, match="frequency_per_c"):
        model.figures(datasheet_tt())


def test_typed_values_carry_their_basis():
    names = [name for name, _, _ in model.typed_values()]
    assert {"reference_floor_dbc", "detector_noise_s", "ramp_c_per_ms", "hold_cycles"} <= set(names)
    for _, value, basis in model.typed_values():
        assert np.isfinite(value) and basis and "=" not in basis
    assert model.check_parameters(dict(datasheet_tt()))["detector_noise_s"] == model.TYPED["detector_noise_s"].value


@pytest.mark.parametrize("temp, ramp", [(100.0, -120.0), (0.0, 110.0)])
def test_ramp_too_fast_to_follow_shows_as_a_failure(monkeypatch, temp, ramp):
    monkeypatch.setattr(model, "RAMP_C_PER_MS", 4000.0)
    result = model.ramp_run(dict(datasheet_tt(), temp=temp))
    assert result["ramp_c"] == pytest.approx(ramp)
    assert result["ramp_start_err"] or result["ramp_lock_drops"]


def assert_same_run(slow, fast):
    for name, column in slow.arrays().items():
        assert np.array_equal(column, fast.arrays()[name], equal_nan=True), name
    assert vars(slow.logic.q) == vars(fast.logic.q)
    assert (slow.plant.x, slow.plant.theta, slow.plant.edge_index) == (fast.plant.x, fast.plant.theta,
                                                                        fast.plant.edge_index)
    assert slow.out == fast.out and slow.sign == fast.sign


@pytest.mark.parametrize("n", [16, 24])
def test_advance_equals_stepping_through_drops_rebands_holds_and_tones(n):
    loop, writes = model.start(datasheet_tt(), n, seed=5, reserve=30000)
    assert model.lock_from_reset(loop, writes) is not None
    slow, fast = copy.deepcopy(loop), copy.deepcopy(loop)
    slow.record()
    fast.record()

    def both(cycles, scales=None, before=None):
        for run in (slow, fast):
            if before:
                before(run)
        for k in range(cycles):
            if scales is not None:
                slow.plant.period_scale = scales[k]
            slow.step()
        fast.advance(cycles, scales)

    # a ramp far too fast to follow, so that lock drops and the band steps
    ramp = [model.warmed(300.0 * (k + 1) / 12000) for k in range(12000)]
    both(12000, ramp)
    states = slow.arrays()
    assert model.lock_drops(states["lock"]) and np.any(np.diff(states["coarse"]))
    both(1500, [ramp[-1] * model.warmed(0.5 * (k + 1) / 1500) for k in range(1500)],
         lambda run: run.logic.write(2, 1))
    assert slow.out.state == model.HOLD
    both(2000, before=lambda run: run.logic.write(2, 0))
    both(3000, before=lambda run: setattr(run.plant, "modulation", (0.3e-12, model.tone(2e6, 4e-9))))
    assert_same_run(slow, fast)


def test_fast_tracker_run_equals_the_tracker_and_the_plant():
    params, n, kp, ki = datasheet_tt(), 20, 9, 3
    modulation = (0.4e-12, model.tone(3e6, 4e-9))
    x, signs, reference = model.tracker_run(params, n, kp, ki, 5000, seed=3, modulation=modulation)

    plant = model.Plant(params, n, seed=3)
    band, acc = model.lock_codes(plant)
    plant.reserve(5000)
    plant.running = True
    plant.modulation = modulation
    tracker = model.Tracker(n, kp, ki, acc)
    sign = (0, 0)
    for k in range(5000):
        sign = plant.edge(band, *tracker.step(*sign))
        assert (x[k], signs[k]) == (plant.x, sign[0] - sign[1])
    assert np.array_equal(reference, plant.sources["reference"][:5000])


def screen_counting(monkeypatch, serving):
    screened = []

    def screen(arguments):
        pair = arguments[2:4]
        screened.append(pair)
        good = pair in serving
        return {"bandwidth_hz": 3e6 if good else 9e6, "longest_run": 60,
                "error_rms_s": 1e-12 - 1e-15 * pair[0]}

    monkeypatch.setattr(model, "_screen_job", screen)
    return screened


def test_gain_screen_stops_at_reset_gains_that_serve(monkeypatch):
    reset = (logic.KP_RESET, logic.KI_RESET)
    screened = screen_counting(monkeypatch, {reset, (9, 2)})
    assert model.select_gains(datasheet_tt()) == (reset, True)
    assert screened == [reset]


def test_gain_screen_visits_every_pair_when_the_reset_gains_fail(monkeypatch):
    screened = screen_counting(monkeypatch, {(9, 2), (5, 3)})
    assert model.select_gains(datasheet_tt()) == ((9, 2), False)
    assert sorted(screened) == sorted(model.gain_candidates())
