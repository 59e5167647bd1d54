import copy

import numpy as np
import pytest

from benches import model_measurements as measurements
from benches import model_scenarios as scenarios
from moisa import logic, loop, model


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


def test_restart_delay_and_drift_follow_n_between_the_measured_settings():
    params = dict(datasheet_tt(), restart_delay_by_n=[(16, 10e-12, 260e-12), (28, 22e-12, 165e-12)],
                  frequency_per_c_by_n=[(16, -620e-6), (24, -570e-6), (28, -540e-6)])
    assert model.Plant(params, 16).restart_fixed[16] == pytest.approx(10e-12)
    assert model.Plant(params, 16).restart_fixed[22] == pytest.approx(16e-12)
    assert model.Plant(params, 16).restart_fixed[28] == pytest.approx(22e-12)
    assert model.Plant(params, 16).restart_span[16] == pytest.approx(1.0)
    assert model.Plant(params, 16).restart_span[28] == pytest.approx(1.001)
    assert model.frequency_per_c(params, 16) == pytest.approx(-620e-6)
    assert model.frequency_per_c(params, 20) == pytest.approx(-595e-6)
    assert model.frequency_per_c(params, 26) == pytest.approx(-555e-6)


def test_a_single_setting_stands_for_every_n():
    params = dict(datasheet_tt(), frequency_per_c=-500e-6)
    assert model.frequency_per_c(params, 16) == model.frequency_per_c(params, 28) == -500e-6
    assert model.Plant(params, 16).restart_fixed[28] == params["restart_delay_s"][0]


@pytest.mark.parametrize("rows", [[(15, 1e-12, 2e-12)], [(16, 1e-12)], [(16, 1e-12, 2e-12), (16, 1e-12, 2e-12)],
                                  "nokey", [(16, float("nan"), 1e-12)]])
def test_a_garbled_restart_table_is_refused(rows):
    with pytest.raises(ValueError):
        model.check_parameters(dict(datasheet_tt(), restart_delay_by_n=rows))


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
    errors = loop.model_errors(params, 24, 4, 5, acc, band, step, 0.0, 40)[0]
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
    errors = loop.model_errors(params, 24, 4, 5, acc, band, 20e-12, 0.1e-12, 2)[0]
    assert errors[1] - errors[0] == pytest.approx(0.1e-12, abs=0.01e-12)


def test_lock_codes_hit_the_target():
    plant = model.Plant(datasheet_tt(), 20, noise_on=False)
    band, acc = model.lock_codes(plant)
    fine, fraction = divmod(acc, 1024)
    period = plant.period(band, fine) + fraction / 1024 * plant.slope[band]
    assert 20 * period == pytest.approx(4e-9, abs=20 * plant.slope[band])


def test_loop_starts_up_and_locks_without_noise():
    params = datasheet_tt()
    locked, writes = scenarios.start(params, 24, noise_on=False)
    assert scenarios.lock_from_reset(locked, writes) is not None
    assert locked.out.state == logic.TRACK
    period = locked.plant.period(locked.out.coarse, locked.out.fine)
    assert abs(24 * period - 4e-9) < 3 * lsb_per_cycle(params)


def test_plant_ring_walk_matches_its_phase_noise():
    params = dict(datasheet_tt(), ring_flicker_corner_hz=0.0, detector_noise_s=0.0)
    plant = model.Plant(params, 24, seed=2)
    plant.reserve(2 ** 17)
    assert np.std(plant.sources["ring_white"]) == pytest.approx(0.150e-12, rel=0.02)
    assert not np.any(plant.sources["ring_flicker"])
    assert np.std(plant.sources["reference"]) == pytest.approx(0.179e-12, rel=0.02)


def test_warming_slows_the_ring():
    assert model.warmed(10.0) == pytest.approx(1 / (1 - 0.0066))
    assert model.warmed(-10.0) < 1 < model.warmed(1.0)
    assert model.warmed(10.0, -0.001) == pytest.approx(1 / 0.99)
    assert model.warmed(10.0, 0.001) < 1


def assert_same_run(slow, fast):
    for name, column in slow.arrays().items():
        assert np.array_equal(column, fast.arrays()[name], equal_nan=True), name
    assert vars(slow.logic.q) == vars(fast.logic.q)
    assert (slow.plant.x, slow.plant.theta, slow.plant.edge_index) == (fast.plant.x, fast.plant.theta,
                                                                        fast.plant.edge_index)
    assert slow.out == fast.out and slow.sign == fast.sign


@pytest.mark.parametrize("n", [16, 24])
def test_advance_equals_stepping_through_drops_rebands_holds_and_tones(n):
    locked, writes = scenarios.start(datasheet_tt(), n, seed=5, reserve=30000)
    assert scenarios.lock_from_reset(locked, writes) is not None
    slow, fast = copy.deepcopy(locked), copy.deepcopy(locked)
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
    assert measurements.lock_drops(states["lock"]) and np.any(np.diff(states["coarse"]))
    both(1500, [ramp[-1] * model.warmed(0.5 * (k + 1) / 1500) for k in range(1500)],
         lambda run: run.logic.write(2, 1))
    assert slow.out.state == logic.HOLD
    both(2000, before=lambda run: run.logic.write(2, 0))
    both(3000, before=lambda run: setattr(run.plant, "modulation", (0.3e-12, measurements.tone(2e6, 4e-9))))
    assert_same_run(slow, fast)


def test_bias_table_is_optional_and_checked():
    from moisa.model import bias_table
    assert bias_table({}) == (None, None)
    frequency, psd = bias_table({"bias_fm_hz": [1e4, 1e6], "bias_fm_psd": [1e-20, 1e-22]})
    assert list(frequency) == [1e4, 1e6] and list(psd) == [1e-20, 1e-22]
    for broken in ({"bias_fm_hz": [1e4, 1e6]}, {"bias_fm_hz": [1e6, 1e4], "bias_fm_psd": [1e-20, 1e-22]},
                   {"bias_fm_hz": [1e4, 1e6], "bias_fm_psd": [1e-20, "x"]},
                   {"bias_fm_hz": [1e4, 1e6], "bias_fm_psd": [1e-20, -1e-22]}):
        with pytest.raises(ValueError):
            bias_table(broken)
