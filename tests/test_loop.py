import numpy as np
import pytest

from moisa import loop


def _points(text):
    values = text.replace("{vdd*", "").replace("}", "").replace("p", "").split()
    return np.array(values, dtype=float).reshape(-1, 2)


def test_reference_edges_and_high_time():
    points = _points(loop.reference_pwl([1e-9, 5e-9], 10e-9))
    rising = points[1:][np.diff(points[:, 1]) > 0]
    assert rising[:, 0] == pytest.approx([1010.0, 5010.0])
    falling = points[1:][np.diff(points[:, 1]) < 0]
    assert falling[:, 0] == pytest.approx([3010.0, 7010.0])


def test_reference_high_time_follows_a_short_gap():
    points = _points(loop.reference_pwl([0.5e-9, 1.5e-9], 10e-9))
    falling = points[1:][np.diff(points[:, 1]) < 0]
    assert falling[0, 0] == pytest.approx(1010.0)


def test_reference_drops_edges_past_the_stop():
    points = _points(loop.reference_pwl([1e-9, 5e-9], 4e-9))
    assert points[:, 0].max() < 4000.0


def test_reference_rejects_overlapping_edges():
    with pytest.raises(ValueError):
        loop.reference_pwl([1e-9, 1.005e-9], 10e-9)


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_stepped_reference_leaves_divider_late_for_positive_step(step):
    first_div = 6.6e-9
    rises = loop.stepped_rises([0.5e-9, 1.5e-9, 2.5e-9], first_div, step, 3)
    assert rises[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9])
    assert first_div - rises[3] == pytest.approx(step)
    assert np.diff(rises[3:]) == pytest.approx([loop.REF_PERIOD] * 2)


def test_code_sums_weight_the_msb_by_32():
    lines = loop.code_sum_lines()
    assert any(line.startswith("let msb_sum = 32 *") for line in lines)
    assert any(line.startswith("let fine_sum = 1 *") for line in lines)
    assert lines[-1] == "let fine_code = fine_sum + msb_sum"


def _clock(t, period, delay, edge=10e-12):
    phase = (t - delay) % period
    level = np.clip(phase / edge, 0, 1) * np.clip((period / 2 - phase) / edge + 1, 0, 1)
    return 0.7 * level * (t > delay)


@pytest.mark.parametrize("late", [12.3e-12, -12.3e-12])
def test_cycles_pairs_and_counts(late):
    period = loop.REF_PERIOD
    t = np.arange(0, 6 * period, 0.5e-12)
    ref = _clock(t, period, 0.2e-9)
    div = _clock(t, period, 0.2e-9 + late)
    fast = _clock(t, period / 24, 0.2e-9 + late - 40e-12, edge=5e-12)
    result = loop.cycles(t, ref, div, fast, 0.7)
    assert result["error"] * 1e12 == pytest.approx([late * 1e12] * 6, abs=0.01)
    assert set(result["counts"]) == {24}


def _run(start, drift, kicks):
    """Time errors of a run: a start error, a drift a cycle, and corrections applied from the
    third compare on."""
    errors = [start]
    for k in range(len(kicks)):
        errors.append(errors[-1] + drift - kicks[k])
    return np.array(errors)


@pytest.mark.parametrize("offset", [0.07, -0.4])
def test_drift_leaves_the_offset_of_opposite_corrections(offset):
    kicks = np.linspace(0.2, 0.5, 11)
    plus = _run(20.3, offset, kicks)
    minus = _run(-19.7, offset, -kicks)
    assert loop.drift(plus, minus) == pytest.approx(offset)
    assert loop.drift(minus, plus) == pytest.approx(offset)


def test_mean_change_uses_the_whole_run():
    assert loop.mean_change([1.0, 5.0, 2.0, 4.0]) == pytest.approx(1.0)


def test_step_response_cancels_start_offset_and_drift():
    kicks = np.array([0.0, 0.0, 0.3, 0.4, 0.5])
    plus = _run(21.0, 0.2, kicks)
    minus = _run(-19.0, 0.2, -kicks)
    expected = -np.concatenate(([0.0], np.cumsum(kicks)))
    assert loop.step_response(plus, minus) == pytest.approx(expected)
    assert loop.step_response(minus, plus) == pytest.approx(-expected)


@pytest.mark.parametrize("function", [loop.drift, loop.step_response])
@pytest.mark.parametrize("plus, minus", [
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, np.nan, 3.0], [1.0, 2.0, 3.0]),
    ([1.0], [1.0]),
    (["1", "2"], [1.0, 2.0]),
    ([[1.0, 2.0]], [[1.0, 2.0]]),
])
def test_run_pairs_reject_garbled_input(function, plus, minus):
    with pytest.raises(ValueError):
        function(plus, minus)


def test_start_acc_scales_the_fraction_by_the_unit():
    assert loop.start_acc(517.25, 1.0) == 517 * 1024 + 256
    assert loop.start_acc(517.25, 0.5) == 517 * 1024 + 512
    assert loop.start_acc(517.0, 0.5) == 517 * 1024


def test_start_acc_takes_the_nearer_code_out_of_reach():
    assert loop.start_acc(517.9, 0.5) == 518 * 1024
    assert loop.start_acc(517.6, 0.5) == 517 * 1024 + 1023


def test_wrong_signs_judge_the_compare_before():
    errors = np.array([20.0, 19.0, 18.0, -1.0, -2.0])
    kicks = np.array([0.0, -0.5, -0.5, -0.5, 0.5])
    assert list(loop.wrong_signs(errors, kicks)) == [False, False, False, False, False]
    swapped = -kicks
    assert list(loop.wrong_signs(errors, swapped)) == [False, True, True, True, True]


def test_wrong_signs_count_a_missing_correction():
    errors = np.array([-20.0, -19.0, -18.0])
    kicks = np.array([0.3, 0.0, 0.3])
    assert list(loop.wrong_signs(errors, kicks)) == [False, True, False]


def test_wrong_signs_reject_unequal_lengths():
    with pytest.raises(ValueError):
        loop.wrong_signs([1.0, 2.0], [1.0])


def test_running_sums_of_a_shaped_code_stay_within_one():
    decided = np.full(12, 0.3)
    carried, applied = 0.0, []
    for value in decided:
        total = value + carried
        applied.append(np.floor(total))
        carried = total - applied[-1]
    apart = loop.sums_apart(applied, decided)
    assert apart.max() < 1.0
    assert applied[:3] == [0.0, 0.0, 0.0]


def test_running_sums_part_when_the_code_is_dropped():
    decided = np.full(6, 0.5)
    apart = loop.sums_apart(np.zeros(6), decided)
    assert apart == pytest.approx([0.5, 1.0, 1.5, 2.0, 2.5, 3.0])
    assert loop.sums_apart(decided, np.zeros(6)) == pytest.approx(apart)


def test_whole_numbers_refuse_a_level_between_codes():
    assert list(loop.whole_numbers([511.98, 3.01, -1.0], "codes")) == [512, 3, -1]
    with pytest.raises(ValueError):
        loop.whole_numbers([511.5], "codes")


def test_word_lines_weight_each_bit_by_its_place():
    lines = loop.word_lines("acc_word", "acc", 20)
    assert lines[0].startswith("let acc_word_0 = 1 * v(acc0) + 2 * v(acc1)")
    assert "32768 * v(acc15)" in lines[0]
    assert lines[1] == "let acc_word_1 = 65536 * v(acc16) + 131072 * v(acc17) + 262144 * v(acc18) + 524288 * v(acc19)"
    assert lines[-1] == "let acc_word = (acc_word_0 + acc_word_1) / vdd_value"


def test_held_cycles_count_the_last_run_only():
    flags = np.array([False, True, True, False, True, True, True])
    assert loop.held_cycles(flags) == 3
    assert loop.held_cycles(flags[::-1]) == 0
    assert loop.held_cycles(np.ones(5, dtype=bool)) == 5


@pytest.mark.parametrize("flags", [np.array([], dtype=bool), np.array([0.0, 1.0]), np.ones((2, 2), dtype=bool)])
def test_held_cycles_refuse_garbled_flags(flags):
    with pytest.raises(ValueError):
        loop.held_cycles(flags)


def test_model_parameters_put_the_start_code_at_the_target_period():
    from benches import loop as bench
    from moisa import model

    env = {"name": "tt", "vdd": 0.7, "temp": 25.0}
    params = bench.model_parameters(env, 517.25, 8e-15, 1.1, -0.4e-12, 0.2e-12)
    plant = model.Plant(params, bench.N, noise_on=False)
    band = 20
    at_start = plant.period(band, 517) + 0.25 * plant.slope[band]
    assert at_start == pytest.approx(loop.REF_PERIOD / bench.N, rel=1e-12)
    assert plant.slope[band] == pytest.approx(8e-15)
    assert plant.period(band, 517, 4) - plant.period(band, 517) == pytest.approx(1.1 * 8e-15)
    assert plant.offset == -0.4e-12 and plant.hysteresis == 0.2e-12


def _square(t, rises, high, slope=2e-12):
    """0.7 V pulses of `high` seconds starting at each of `rises`."""
    knots, levels = [0.0], [0.0]
    for rise in rises:
        knots += [rise - slope / 2, rise + slope / 2, rise + high - slope / 2, rise + high + slope / 2]
        levels += [0.0, 0.7, 0.7, 0.0]
    knots.append(t[-1] + 1.0)
    levels.append(0.0)
    return np.interp(t, knots, levels)


def _held(t, changes, values):
    """Step trace taking values[k] from changes[k] on, and values[0] before."""
    return np.asarray(values, dtype=float)[np.clip(np.searchsorted(changes, t, side="right") - 1, 0, None)]


def _synthetic_run(errors, kicks, applied_offset=0.0, extra_edge=None, count=24):
    period = loop.REF_PERIOD
    cycles = len(errors)
    refs = 1e-9 + period * np.arange(cycles + 1)
    divs = refs + np.append(errors, errors[-1])
    t = np.arange(0.0, refs[-1] + 1.5e-9, 1e-12)
    oscillator = []
    for k in range(cycles):
        step = (divs[k + 1] - divs[k]) / count
        oscillator += list(divs[k] + 3e-12 + step * np.arange(count))
    if extra_edge is not None:
        oscillator.append(divs[extra_edge] + 20e-12)
        oscillator.sort()
    acc = 512 * 1024 + 200 + np.cumsum(np.where(np.asarray(kicks) < 0, -64, np.where(np.asarray(kicks) > 0, 64, 0)))
    decided = (acc & 1023) + np.round(np.asarray(kicks) * 1024).astype(int)
    carried, prop = 0, []
    for value in decided:
        total = value + carried
        prop.append(3 + (total >> 10))
        carried = total - ((total >> 10) << 10)
    changes = refs[:cycles] + 40e-12
    run = {
        "t": t,
        "ref": _square(t, refs, 2e-9),
        "div": _square(t, divs, 2e-9),
        "osc_div": _square(t, np.array(oscillator), 40e-12),
        "fine": _held(t, changes, acc >> 10),
        "prop": _held(t, changes, np.array(prop) + applied_offset),
        "acc": _held(t, changes, acc),
        "decided": _held(t, changes, np.where(decided < 0, decided + 8192, decided)),
        "state": _held(t, changes, [6] * cycles),
        "ref_lost": np.zeros_like(t),
        "start_err": np.zeros_like(t),
    }
    return run, divs[0]


def _kicks_against(errors):
    return np.concatenate(([0.0], -np.sign(errors[:-1]) * 15 / 16))


def test_judge_passes_a_correct_run_and_counts_each_fault():
    from benches import loop as bench

    errors = np.array([20.0, 19.9, 19.6, 19.0, 18.2, 17.3]) * 1e-12
    kicks = _kicks_against(errors)
    run, first = _synthetic_run(errors, kicks)
    result = bench.judge(run, 0.7, first, len(errors))
    assert result["error"] == pytest.approx(errors, abs=0.01e-12)
    assert result["errors"] == 0
    assert result["kick"] == pytest.approx(kicks)
    assert result["apart"].max() < 1.0

    run, first = _synthetic_run(errors, -kicks)
    assert np.sum(bench.judge(run, 0.7, first, len(errors))["wrong_sign"]) == len(errors) - 1

    run, first = _synthetic_run(errors, kicks, extra_edge=2)
    result = bench.judge(run, 0.7, first, len(errors))
    assert list(np.flatnonzero(result["wrong_count"])) == [2]
    assert result["errors"] == 1

    run, first = _synthetic_run(errors, kicks, applied_offset=-1.0)
    result = bench.judge(run, 0.7, first, len(errors))
    assert list(np.flatnonzero(result["wrong_sum"])) == [0, 1, 2, 3, 4, 5]


def test_judge_passes_a_negative_step():
    from benches import loop as bench

    errors = -np.array([20.0, 19.9, 19.6, 19.0, 18.2]) * 1e-12
    run, first = _synthetic_run(errors, _kicks_against(errors))
    assert bench.judge(run, 0.7, first, len(errors))["errors"] == 0


def test_judge_refuses_a_run_that_left_track():
    from benches import loop as bench
    from moisa import spice

    errors = np.array([20.0, 19.9, 19.6, 19.0]) * 1e-12
    run, first = _synthetic_run(errors, _kicks_against(errors))
    run["state"][run["t"] > 6e-9] = 5
    with pytest.raises(spice.SimulationError):
        bench.judge(run, 0.7, first, len(errors))
    run, first = _synthetic_run(errors, _kicks_against(errors))
    with pytest.raises(spice.SimulationError):
        bench.judge(run, 0.7, first, len(errors) + 3)


def test_judge_leaves_signs_near_the_trip_unjudged():
    from benches import loop as bench

    errors = np.array([0.6, 0.4, -0.1, -0.3, -0.2, 0.1]) * 1e-12
    kicks = np.concatenate(([0.0], -np.sign(errors[:-1] + 0.4e-12) * 15 / 16))
    run, first = _synthetic_run(errors, kicks)
    result = bench.judge(run, 0.7, first, len(errors), trip=(-0.4e-12, 0.2e-12))
    assert result["errors"] == 0
    assert list(result["signs"]) == [1, 1, 1, 1, 1]
    result = bench.judge(run, 0.7, first, len(errors), trip=(-0.4e-12, 0.05e-12))
    assert list(np.flatnonzero(result["wrong_sign"])) == []
    run, first = _synthetic_run(errors, -kicks)
    result = bench.judge(run, 0.7, first, len(errors), trip=(-0.4e-12, 0.2e-12))
    assert list(np.flatnonzero(result["wrong_sign"])) == [1, 2, 3]
    result = bench.judge(run, 0.7, first, len(errors), trip=(-0.4e-12, 0.05e-12))
    assert list(np.flatnonzero(result["wrong_sign"])) == [1, 2, 3, 4, 5]


def test_judge_refuses_a_fine_code_outside_the_written_out_units():
    from benches import loop as bench
    from moisa import spice

    errors = np.array([20.0, 19.9, 19.6, 19.0]) * 1e-12
    run, first = _synthetic_run(errors, _kicks_against(errors))
    assert bench.judge(run, 0.7, first, len(errors), fine_range=(500, 520))["errors"] == 0
    with pytest.raises(spice.SimulationError, match="folded"):
        bench.judge(run, 0.7, first, len(errors), fine_range=(513, 520))


SLOPE = 24 * 8.2e-15
START_ACC = 426 * 1024 + 300


def _model_runs(prop_to_lsb=1.0, latency=0, offset=-0.4e-12, drift=0.0, compares=(11, 11, 14)):
    from benches import loop as bench

    env = {"name": "tt", "vdd": 0.7, "temp": 25.0}
    params = bench.model_parameters(env, 426.3, SLOPE / 24, prop_to_lsb, offset, 0.3e-12)
    starts = (20e-12, -20e-12, offset + 1e-12)
    kis = (bench.KI, bench.KI, bench.REVERSING_KI)
    return [loop.model_errors(params, 24, bench.KP, ki, START_ACC, 20, start, drift, count, latency)[0]
            for start, count, ki in zip(starts, compares, kis)]


def _agreement(model_runs, transistor_runs):
    kick = 15 / 16 * SLOPE
    return loop.agreement(model_runs, transistor_runs, [0.0, 0.0, -0.4e-12], SLOPE, 0.0, kick)


def test_agreement_of_a_model_with_itself():
    runs = _model_runs()
    result = _agreement(runs, runs)
    assert result["pct"] == 0.0 and result["lsb_cycles"] == 0.0
    assert [pair[0] for pair in result["first_corrections"]] == [2, 2, 2]


def test_agreement_fails_one_more_cycle_of_latency():
    result = _agreement(_model_runs(latency=1), _model_runs())
    assert result["pct"] >= 100.0
    assert any(measured != expected for measured, expected in result["first_corrections"])


@pytest.mark.parametrize("order", [0, 1])
def test_agreement_fails_twice_the_proportional_unit(order):
    runs = [_model_runs(prop_to_lsb=2.0), _model_runs()]
    result = _agreement(runs[order], runs[1 - order])
    assert result["pct"] > 20.0


def test_agreement_of_the_step_runs_tolerates_a_small_drift():
    runs = _model_runs(drift=0.01e-12, compares=(11, 11, 2))[:2]
    truth = _model_runs(compares=(11, 11, 2))[:2]
    result = loop.agreement(runs, truth, [0.0, 0.0], SLOPE, 0.0, 15 / 16 * SLOPE)
    assert 0.0 < result["pct"] < 10.0
    assert result["lsb_cycles"] == pytest.approx(10 * 0.01e-12 / SLOPE, rel=0.05)


@pytest.mark.parametrize("model_runs, transistor_runs, starts", [
    ([[1.0, 2.0]], [[1.0, 2.0], [1.0, 2.0]], [0.0]),
    ([[1.0, 2.0, 3.0]], [[1.0, 2.0]], [0.0]),
    ([[1.0, np.nan]], [[1.0, 2.0]], [0.0]),
    ([[1.0, 1.0]], [[1.0, 1.0]], [0.0]),
    ([], [], []),
])
def test_agreement_rejects_garbled_runs(model_runs, transistor_runs, starts):
    with pytest.raises(ValueError):
        loop.agreement(model_runs, transistor_runs, starts, SLOPE, 0.0, 0.1e-12)


def test_reversals_mark_each_change_of_sign():
    assert list(loop.reversals([1, 1, -1, -1, 1, -1])) == [2, 4, 5]
    assert list(loop.reversals([-1, -1, -1])) == []
    with pytest.raises(ValueError):
        loop.reversals([1, 0, -1])


@pytest.mark.parametrize("sign", [1, -1])
def test_first_correction_finds_the_first_move_against_the_step(sign):
    errors = sign * np.array([20.0, 20.1, 20.1, 19.8, 19.5]) * 1e-12
    assert loop.first_correction(errors, 0.0, 0.2e-12) == 3
    assert loop.first_correction(errors, 0.0, 0.8e-12) == -1
    assert loop.first_correction(errors, sign * 0.1e-12, 0.2e-12) == 3


def test_first_correction_needs_a_direction():
    with pytest.raises(ValueError):
        loop.first_correction([0.0, -0.2, -0.4], 0.0, 0.1)


def test_available_compares_leave_out_an_edge_sampled_after_the_end():
    from benches import loop as bench

    errors = np.array([2e-12, 1e-12, -1e-12, 1e-12, -1e-12])
    run, first = _synthetic_run(errors, _kicks_against(errors))
    # the synthetic run ends 1.5 ns after its last reference edge
    assert bench.available_compares(run, 0.7, first) == len(errors) + 1
    cut = run["t"] < run["t"][-1] - 0.6e-9
    short = {name: values[cut] if np.ndim(values) else values for name, values in run.items()}
    assert bench.available_compares(short, 0.7, first) == len(errors)


def test_loop_deck_ends_on_the_stop_output_only_when_asked(tmp_path):
    from benches import loop as bench
    from moisa import cosim

    vvp = cosim.build(tmp_path / "rtl", N=bench.N, START_STATE=6, START_ACC=400 * 1024)
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7}
    args = (env, tmp_path, vvp, [5e-9, 9e-9], 20e-9, "* loop", 17, 400)
    plain = bench.loop_deck(*args)
    stopping = bench.loop_deck(*args, stop=True)
    assert "stop when" not in plain and "run_stop" not in plain
    assert "stop when v(run_stop) > %g\nrun\n" % bench.STOP_LEVEL in stopping
    assert " [ctrl_dout178] [run_stop] " in stopping


@pytest.mark.parametrize("late", [20e-12, -20e-12])
def test_compare_windows_reach_from_the_earlier_to_the_later_edge(late):
    references = np.array([9e-9, 13e-9])
    windows = loop.compare_windows(references, references + late, 2e-12)
    early, later = min(0.0, late), max(0.0, late)
    for (start, end), reference in zip(windows, references):
        assert start == pytest.approx(reference + early - 2e-12 - loop.WINDOW_LEAD)
        assert end == pytest.approx(reference + later + 2e-12 + loop.WINDOW_TAIL)


def test_compare_windows_refuse_garbled_edges():
    with pytest.raises(ValueError):
        loop.compare_windows([9e-9, 13e-9], [9e-9])
    with pytest.raises(ValueError):
        loop.compare_windows([9e-9], [9e-9], -1e-12)
    with pytest.raises(ValueError):
        loop.compare_windows([np.nan], [9e-9])


def test_outside_windows_keep_lead_and_tail_clear():
    windows = [(1e-9, 1.1e-9)]
    edges = np.array([1.016e-9, 1.054e-9, 1.014e-9, 1.056e-9, 3e-9])
    assert loop.outside_windows(edges, windows) == pytest.approx([1.014e-9, 1.056e-9, 3e-9])
    assert loop.outside_windows(edges, []) == pytest.approx(edges)


def test_largest_step_reads_only_points_inside_each_window():
    t = np.concatenate([np.arange(0, 1e-9, 2e-12), np.arange(1e-9, 1.1e-9 + 1e-16, 0.4e-12), [1.103e-9]])
    assert loop.largest_step(t, [(1e-9, 1.1e-9)]) == pytest.approx(0.4e-12, rel=1e-6)
    assert loop.largest_step(t, [(0.5e-9, 1.1e-9)]) == pytest.approx(2e-12, rel=1e-6)
    with pytest.raises(ValueError):
        loop.largest_step(t, [(2e-9, 2.1e-9)])


def test_run_windows_hold_a_phase_step_either_side_of_each_divided_edge():
    from benches import loop as bench

    divided = np.array([9.0e-9, 13.0e-9])
    windows = bench.run_windows(divided, 3e-12)
    span = bench.STEP_PS * 1e-12
    expected = [(d - span - 3e-12 - loop.WINDOW_LEAD, d + span + 3e-12 + loop.WINDOW_TAIL) for d in divided]
    assert np.ravel(windows) == pytest.approx(np.ravel(expected))
    # the same span in every run, whatever its phase step
    assert np.ptp([end - start for start, end in windows]) == pytest.approx(0.0, abs=1e-18)
    for late in (bench.STEP_PS * 1e-12, -bench.STEP_PS * 1e-12, 3e-12):
        assert not loop.outside_windows(np.concatenate([divided, divided - late]), windows).size


def test_loop_deck_forces_its_windows_ahead_of_the_analysis(tmp_path):
    from benches import loop as bench
    from moisa import cosim

    vvp = cosim.build(tmp_path / "rtl", N=bench.N, START_STATE=6, START_ACC=400 * 1024)
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7}
    deck = bench.loop_deck(env, tmp_path, vvp, [5e-9, 9e-9], 20e-9, "* loop", 17, 400,
                           windows=[(8.99e-9, 9.05e-9)], step=0.25e-12)
    corners = deck.split("vwindow vwindow_node 0 pwl(")[1].split(")")[0].split()[::2]
    times = np.array([float(word.rstrip("p")) for word in corners])
    inside = times[times >= 8990]
    assert inside[0] == pytest.approx(8990) and inside[-1] == pytest.approx(9050)
    assert np.diff(inside).max() <= 0.25
    assert deck.index("vwindow") < deck.index(".tran")
    assert "vwindow" not in bench.loop_deck(env, tmp_path, vvp, [5e-9, 9e-9], 20e-9, "* loop", 17, 400)
    assert "\n.tran 2p 20.0003n 0 2p\n" in deck
    fine = bench.loop_deck(env, tmp_path, vvp, [5e-9, 9e-9], 20e-9, "* loop", 17, 400, run_step=1e-12)
    assert "\n.tran 1p 20.0003n 0 1p\n" in fine


def _dithered_run(drift, slope, reached, codes):
    errors = np.concatenate([[1e-12], 1e-12 + np.cumsum(drift + slope * (np.asarray(codes) - reached))])
    return errors


@pytest.mark.parametrize("drift", [-0.03e-12, 0.02e-12])
def test_held_changes_take_out_the_dither(drift):
    slope, reached = 0.2e-12, 355.25
    codes = [355, 356, 355, 355, 355, 355, 355, 355]
    errors = _dithered_run(drift, slope, reached, codes)
    changes = loop.held_changes(errors, codes, reached, slope)
    assert changes == pytest.approx(np.full(len(codes), drift), abs=1e-18)
    # the plain mean change carries the dither's eighth-LSB shortfall
    assert loop.mean_change(errors) != pytest.approx(drift, abs=1e-15)


def test_held_changes_catch_a_doubled_slope_or_a_swapped_sign():
    slope, reached = 0.2e-12, 355.5
    codes = [355, 356] * 3
    errors = _dithered_run(0.0, slope, reached, codes)
    assert np.ptp(loop.held_changes(errors, codes, reached, 2 * slope)) > 0.15e-12
    assert np.ptp(loop.held_changes(-errors, codes, reached, slope)) > 0.3e-12


def test_held_changes_take_the_codes_of_the_cycles_between_compares():
    changes = loop.held_changes([0.0, 1.0, 3.0], [5.0, 6.0, 9.0], 5.0, 1.0)
    assert changes == pytest.approx([1.0, 1.0])


@pytest.mark.parametrize("errors, codes, slope", [
    ([0.0, 1.0, 2.0], [5.0], 1.0),
    ([0.0, np.nan, 2.0], [5.0, 5.0], 1.0),
    ([0.0, 1.0, 2.0], ["a", "b"], 1.0),
    ([0.0, 1.0, 2.0], [5.0, 5.0], -1.0),
    ([[0.0, 1.0], [2.0, 3.0]], [5.0, 5.0], 1.0),
])
def test_held_changes_refuse_garbled_input(errors, codes, slope):
    with pytest.raises(ValueError):
        loop.held_changes(errors, codes, 5.0, slope)


def test_trend_gives_the_slope_in_either_order():
    times = np.arange(25) * 4e-9 + 5e-9
    values = -0.03e-12 - 1.06e-3 * 1e-12 / 1e-9 * times
    forward = loop.trend(times, values)
    backward = loop.trend(times[::-1], values[::-1])
    assert forward[0] == pytest.approx(-1.06e-6, rel=1e-9)
    assert backward == pytest.approx(forward, rel=1e-9)
    assert forward[1] == pytest.approx(np.mean(values), rel=1e-9)
    flat = loop.trend(times, np.full(times.size, 0.01e-12))
    assert abs(flat[0]) < 1e-12


@pytest.mark.parametrize("times, values", [
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, np.inf, 3.0]),
    ([1.0], [1.0]),
])
def test_trend_refuses_garbled_input(times, values):
    with pytest.raises(ValueError):
        loop.trend(times, values)


def test_start_kick_reads_the_lift_before_the_release():
    t = np.linspace(0, 3e-9, 3001)
    values = 0.25 + 0.25e-3 * (t > 0.2e-9) + 1e-5 * np.sin(2 * np.pi * 6e9 * t)
    assert loop.start_kick(t, values, 3e-9, 1e-9) == pytest.approx(0.25e-3, rel=0.01)
    assert loop.start_kick(t, 0.5 - (values - 0.25), 3e-9, 1e-9) == pytest.approx(-0.25e-3, rel=0.01)


@pytest.mark.parametrize("t, values, release", [
    ([0.0, 1e-9, 2e-9], [0.25, 0.25], 2e-9),
    ([1e-12, 1e-9, 2e-9], [0.25, 0.25, 0.25], 2e-9),
    ([0.0, 2e-9, 1e-9], [0.25, 0.25, 0.25], 2e-9),
    ([0.0, 1e-9, 2e-9], [0.25, np.nan, 0.25], 2e-9),
    ([0.0, 1e-9, 2e-9], [0.25, 0.25, 0.25], 5e-9),
])
def test_start_kick_refuses_garbled_input(t, values, release):
    with pytest.raises(ValueError):
        loop.start_kick(t, values, release, 1e-9)


def test_closest_approach_takes_the_nearer_trip_in_either_order():
    errors = [2.5e-12, 1.772e-12, 1.95e-12, 1.70e-12]
    trips = [1.761e-12, 1.887e-12]
    assert loop.closest_approach(errors, trips) == pytest.approx(11e-15, abs=1e-18)
    assert loop.closest_approach(errors[::-1], trips[::-1]) == pytest.approx(11e-15, abs=1e-18)
    assert loop.closest_approach([-1.761e-12], trips) == pytest.approx(3.522e-12)


@pytest.mark.parametrize("errors, trips", [([], [1.0]), ([1.0], []), ([np.nan], [1.0]), (["x"], [1.0])])
def test_closest_approach_refuses_garbled_input(errors, trips):
    with pytest.raises(ValueError):
        loop.closest_approach(errors, trips)
