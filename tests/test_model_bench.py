from types import SimpleNamespace

import numpy as np
import pytest
from scipy import signal

from benches import model as bench
from benches import model_measurements as measurements
from benches import model_scenarios as scenarios
from moisa import logic, model
from test_model import datasheet_tt


def test_runs_and_drops():
    assert measurements.longest_run([1, 1, -1, -1, -1, 0, -1, 1]) == 3
    assert measurements.longest_run([-1, 1, 1, 1, 1, 1, -1]) == 5
    assert measurements.longest_run([0, 0, 0, 1]) == 1
    assert measurements.longest_run([0, 0]) == 0
    assert measurements.lock_drops([1, 1, 1, 0, 1, 0, 0]) == 2
    assert measurements.lock_drops([0, 0, 1, 1]) == 1
    assert measurements.lock_drops([1, 1, 1, 1]) == 0


@pytest.mark.parametrize("times", [[1e-6, 2.5e-6, 0.7e-6], [2.5e-6, 0.7e-6, 1e-6]])
def test_worst_time_is_the_largest(times):
    assert measurements.worst_us(times, 16.0) == pytest.approx(2.5)


def test_worst_time_of_a_miss_is_the_limit():
    assert measurements.worst_us([1e-6, None, 2e-6], 16.0) == 16.0


def first_order_gains(gain, tones, seed=0):
    rng = np.random.default_rng(seed)
    period = 4e-9
    result = []
    for frequency in tones:
        k = np.arange(measurements.TONE_CYCLES)
        reference = 0.2e-12 * np.sin(2 * np.pi * frequency * k * period)
        y = signal.lfilter([0, gain], [1, gain - 1], reference)
        y += 0.02e-12 * rng.standard_normal(k.size)
        result.append(abs(measurements.lock_in(y, reference, frequency, period)))
    return result


def test_bandwidth_estimator_on_a_first_order_loop():
    period = 4e-9
    gain = 0.08
    # |H| = g / |exp(jw) - 1 + g| = 1/sqrt(2)
    omega = np.arccos(1 - gain ** 2 / (2 * (1 - gain)))
    expected = omega / (2 * np.pi * period)
    tones = sorted({measurements.tone(f, period) for f in measurements.TONES_HZ})
    corner = measurements.corner_frequency(tones, first_order_gains(gain, tones))
    assert expected == pytest.approx(3.32e6, rel=0.01)
    assert corner == pytest.approx(expected, rel=0.05)


def test_lock_in_needs_whole_periods():
    with pytest.raises(ValueError):
        measurements.lock_in(np.zeros(1000), np.ones(1000), 1.001e6, 4e-9)


@pytest.mark.parametrize("gains, expected", [
    ([1.0, 1.1, 0.5, 0.3], 2e6 * 2 ** ((1.1 - 0.5 ** 0.5) / 0.6)),
    ([0.6, 0.5, 0.4, 0.3], 1e6),
    ([1.0, 1.0, 0.9, 0.8], 8e6),
])
def test_corner_frequency_interpolates_and_clamps(gains, expected):
    assert measurements.corner_frequency([1e6, 2e6, 4e6, 8e6], gains) == pytest.approx(expected, rel=1e-3)


def test_gain_candidates_cover_every_kp_with_its_ki_floor():
    candidates = measurements.gain_candidates()
    assert sorted({kp for kp, _ in candidates}) == list(range(3, 16))
    assert len(set(candidates)) == len(candidates) == 39
    for kp, ki in candidates:
        assert logic.register_value(1, ki << 4 | kp, 24, 3, 4, 0)[1:3] == (kp, ki)
    assert {ki for kp, ki in candidates if kp == 3} == {4, 5, 6}
    assert {ki for kp, ki in candidates if kp == 7} == {3, 4, 5}
    assert {ki for kp, ki in candidates if kp == 8} == {2, 3, 4}
    assert {ki for kp, ki in candidates if kp == 15} == {2, 3, 4}


def test_gain_choice_prefers_reset_gains_that_serve():
    good = {"bandwidth_hz": 3e6, "longest_run": 80, "error_rms_s": 0.6e-12}
    better = {"bandwidth_hz": 4e6, "longest_run": 60, "error_rms_s": 0.4e-12}
    reset = (logic.KP_RESET, logic.KI_RESET)
    assert measurements.choose_gains({reset: good, (6, 4): better}) == (reset, True)
    long_runs = dict(good, longest_run=130)
    assert measurements.choose_gains({reset: long_runs, (6, 4): better}) == ((6, 4), False)
    assert measurements.choose_gains({(6, 4): better, reset: long_runs}) == ((6, 4), False)
    wide = dict(better, bandwidth_hz=7e6)
    assert measurements.choose_gains({reset: long_runs, (6, 4): wide}) == (None, False)


def test_locked_run_gives_jitter_and_its_split():
    params = datasheet_tt()
    trace, _ = scenarios.tracking_run(params, cycles=40000, seed=11)
    jitter = measurements.jitter_figures(trace, params)
    assert 0.1e-12 < jitter["jitter_rms_s"] < 5e-12
    assert jitter["lock_drops"] == 0
    assert jitter["split_rms_s"]["ring white"] > jitter["split_rms_s"]["reference"]
    parts = sum(value ** 2 for value in jitter["split_rms_s"].values())
    assert np.sqrt(parts) == pytest.approx(jitter["jitter_rms_s"], rel=0.25)


def test_rms_error_leaves_out_the_detector_offset():
    params = datasheet_tt()
    trace, _ = scenarios.tracking_run(params, cycles=40000, seed=11)
    shifted, _ = scenarios.tracking_run(dict(params, detector_offset_s=2.4e-12), cycles=40000, seed=11)
    plain = measurements.jitter_figures(trace, params)["error_rms_s"]
    offset = measurements.jitter_figures(shifted, params)["error_rms_s"]
    assert offset == pytest.approx(plain, rel=0.1)
    assert np.nanmean(shifted["error"]) - np.nanmean(trace["error"]) == pytest.approx(2.4e-12, abs=0.5e-12)


def test_closed_loop_follows_slow_modulation_and_rejects_fast():
    params = datasheet_tt()
    _, snapshot = scenarios.tracking_run(params, cycles=10, seed=11)
    slow = abs(scenarios.tone_response(snapshot, measurements.tone(0.5e6, 4e-9), 0.3e-12))
    fast = abs(scenarios.tone_response(snapshot, measurements.tone(15e6, 4e-9), 0.3e-12))
    assert slow == pytest.approx(1.0, abs=0.15)
    assert fast < 0.5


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
        state, lock = logic.TRACK, int(self.lock_at is not None and self.cycle >= self.lock_at)
        if self.hold:
            state, lock = logic.HOLD, 0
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
    assert scenarios.lock_from_reset(scripted_loop(lock_at=300), []) == 300
    assert scenarios.lock_from_reset(scripted_loop(lock_at=None), [], limit=500) is None
    assert scenarios.lock_from_reset(scripted_loop(lock_at=300, start_err_at=200), []) is None


@pytest.mark.parametrize("relock_at", [40, 73])
def test_relock_counts_from_the_release(relock_at):
    loop = scripted_loop(relock_at=relock_at)
    assert scenarios.lock_from_reset(loop, []) == 300
    assert scenarios.relock(loop, 0.5, 0.3, hold=50) == pytest.approx(relock_at * 4e-9)


def test_relock_that_never_comes_is_a_miss():
    loop = scripted_loop(relock_at=5000)
    scenarios.lock_from_reset(loop, [])
    assert scenarios.relock(loop, 0.0, 0.3, hold=50, limit=300) is None


def test_closed_loop_startup_reaches_track():
    time = scenarios.startup_case(datasheet_tt(), 24, 1)
    assert time is not None and time < scenarios.STARTUP_LIMIT * 4e-9


def test_hold_drifts_two_degrees_at_the_ramp_rate():
    assert scenarios.HOLD_CYCLES == 25000
    assert scenarios.hold_drift_c(datasheet_tt()) == pytest.approx(2.0)
    assert scenarios.hold_drift_c(datasheet_tt(), rate=50.0) == pytest.approx(5.0)


def test_relock_sweep_covers_every_drift_step_and_phase():
    cases = scenarios.relock_cases(dict(datasheet_tt(), frequency_per_c=-0.0005), 24)
    drifts = sorted({round(drift, 6) for drift, _, _ in cases})
    assert drifts == [round(0.1 * k, 6) for k in range(-20, 21)]
    assert scenarios.RELOCK_PHASES >= 64
    for drift in drifts:
        phases = [phase for d, phase, _ in cases if round(d, 6) == drift]
        assert phases == list(range(scenarios.RELOCK_PHASES))
    assert all(time is not None and 0 < time < 2e-6 for _, _, time in cases)


def test_worst_case_is_the_longest_and_a_miss_beats_every_time():
    assert measurements.worst_case([(16, 3, 2e-6), (18, 103, 4.6e-6), (20, 7, 1e-6)])[:2] == (18, 103)
    assert measurements.worst_case([(20, 7, 1e-6), (18, 103, 4.6e-6), (16, 3, 2e-6)])[:2] == (18, 103)
    assert measurements.worst_case([(16, 3, 9e-6), (17, 5, None), (18, 1, 1e-6)])[:2] == (17, 5)


def test_largest_rate_tracked():
    clean = {"ramp_lock_drops": 0, "ramp_start_err": 0}
    dropped = dict(clean, ramp_lock_drops=2)
    parked = dict(clean, ramp_start_err=1)
    assert measurements.largest_rate({20.0: clean, 50.0: clean, 100.0: dropped, 200.0: clean}) == 50.0
    assert measurements.largest_rate({200.0: clean, 20.0: clean}) == 200.0
    assert measurements.largest_rate({20.0: parked, 50.0: clean}) == 0.0


def test_figures_need_the_measured_temperature_coefficient():
    with pytest.raises(ValueError, match="frequency_per_c"):
        bench.figures(datasheet_tt())


def test_typed_values_carry_their_basis():
    names = [name for name, _, _ in bench.typed_values()]
    assert {"reference_floor_dbc", "detector_noise_s", "ramp_c_per_ms", "hold_cycles"} <= set(names)
    for _, value, basis in bench.typed_values():
        assert np.isfinite(value) and basis and "=" not in basis
    assert model.check_parameters(dict(datasheet_tt()))["detector_noise_s"] == model.TYPED["detector_noise_s"].value


@pytest.mark.parametrize("temp, ramp", [(100.0, -120.0), (0.0, 110.0)])
def test_ramp_too_fast_to_follow_shows_as_a_failure(monkeypatch, temp, ramp):
    monkeypatch.setattr(scenarios, "RAMP_C_PER_MS", 4000.0)
    result = scenarios.ramp_run(dict(datasheet_tt(), temp=temp))
    assert result["ramp_c"] == pytest.approx(ramp)
    assert result["ramp_start_err"] or result["ramp_lock_drops"]


def test_preset_run_equals_the_logic_stepped_with_the_plant():
    params, n, kp, ki = datasheet_tt(), 20, 9, 3
    modulation = (0.4e-12, measurements.tone(3e6, 4e-9))
    x, signs, reference = scenarios.preset_run(params, n, kp, ki, 5000, seed=3, modulation=modulation)

    plant = model.Plant(params, n, seed=3)
    band, acc = model.lock_codes(plant)
    plant.reserve(5000)
    plant.running = True
    plant.modulation = modulation
    port = logic.Logic.preset(logic.TRACK, band, acc, n, kp, ki)
    sign = (0, 0)
    for k in range(5000):
        out = port.step(*sign)
        sign = plant.edge(out.coarse, out.fine, out.prop, out.div_rst_n)
        assert (x[k], signs[k]) == (plant.x, sign[0] - sign[1])
    assert np.array_equal(reference, plant.sources["reference"][:5000])


def test_preset_run_is_lost_where_the_logic_leaves_track(monkeypatch):
    params = datasheet_tt()
    band, _ = model.lock_codes(model.Plant(params, 24))
    assert scenarios.preset_run(params, 24, 3, 4, 2000, seed=3) is not None
    # a start one band too slow and near the bottom rail walks the accumulator onto it
    monkeypatch.setattr(scenarios, "lock_codes", lambda plant: (band + 1, 20 * 1024))
    assert scenarios.preset_run(params, 24, 3, 4, 2000, seed=3) is None


def screen_counting(monkeypatch, serving):
    screened = []

    def screen(arguments):
        pair = arguments[2:4]
        screened.append(pair)
        good = pair in serving
        return {"bandwidth_hz": 3e6 if good else 9e6, "longest_run": 60,
                "error_rms_s": 1e-12 - 1e-15 * pair[0]}

    monkeypatch.setattr(bench, "screen_job", screen)
    return screened


def test_gain_screen_stops_at_reset_gains_that_serve(monkeypatch):
    reset = (logic.KP_RESET, logic.KI_RESET)
    screened = screen_counting(monkeypatch, {reset, (9, 2)})
    assert bench.select_gains(datasheet_tt()) == (reset, True)
    assert screened == [reset]


def test_gain_screen_visits_every_pair_when_the_reset_gains_fail(monkeypatch):
    screened = screen_counting(monkeypatch, {(9, 2), (5, 3)})
    assert bench.select_gains(datasheet_tt()) == ((9, 2), False)
    assert sorted(screened) == sorted(measurements.gain_candidates())
