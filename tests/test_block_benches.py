import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from benches import clkmux, clkmux_sweep, divider, pfd
from moisa import ringclock, spice

PS = 1e-12
SHAPE = ringclock.RingShape(0.03, 0.6, 0.33, 0.24, 0.47, 6.1)


def detector(errors_ps, trip_ps, swap=False):
    """Clean decisions of an ideal detector tripping at trip_ps, as (error, balance, sign)."""
    error = np.asarray(errors_ps, dtype=float) * PS
    sign = np.where(error > trip_ps * PS, 1.0, -1.0)
    if swap:
        sign = -sign
    return error, 0.9 * sign, sign


SWEEP = [-200, -20, -5, -2, -1, -0.4, 0, 0.4, 1, 2, 5, 20, 200]


# detector sweep

def test_judge_finds_trip_between_points():
    error, balance, sign = detector(SWEEP, -0.2)
    trip, wrong, worst = pfd.judge(error, balance, sign)
    assert trip == pytest.approx(-0.2 * PS, abs=1e-18)
    assert (wrong, worst) == (0, 0.0)


def test_judge_interpolates_balance():
    error = np.array([-2.0, -1.0, 1.0, 2.0]) * PS
    balance = np.array([-0.9, -0.6, 0.2, 0.9])
    trip, wrong, _ = pfd.judge(error, balance, np.sign(balance), window=0.1 * PS)
    assert trip == pytest.approx(0.5 * PS)
    assert wrong == 0


def test_judge_counts_swapped_signs():
    error, balance, sign = detector(SWEEP, 0.0, swap=True)
    trip, wrong, worst = pfd.judge(error, balance, sign)
    assert trip == pytest.approx(0.2 * PS)
    assert wrong == sum(abs(value - 0.2) >= 1 for value in SWEEP)
    assert worst == pytest.approx(200.2 * PS)


@pytest.mark.parametrize("outlier", [-20, 20])
def test_judge_counts_a_wrong_sign_on_either_side(outlier):
    error, balance, sign = detector(SWEEP, 0.3)
    index = SWEEP.index(outlier)
    sign[index], balance[index] = -sign[index], -balance[index]
    trip, wrong, worst = pfd.judge(error, balance, sign)
    assert trip == pytest.approx(0.3 * PS, abs=0.11 * PS)
    assert wrong == 1
    assert worst == pytest.approx(abs(outlier * PS - trip))


def test_judge_counts_unclean_decision_outside_window():
    error, balance, sign = detector(SWEEP, 0.0)
    sign[SWEEP.index(-5)] = 0
    assert pfd.judge(error, balance, sign)[1] == 1
    sign[SWEEP.index(-5)] = -1
    sign[SWEEP.index(0.4)] = 0
    assert pfd.judge(error, balance, sign)[1] == 0


def test_judge_is_independent_of_order():
    error, balance, sign = detector(SWEEP, -0.7)
    order = np.random.default_rng(3).permutation(len(SWEEP))
    assert pfd.judge(error[order], balance[order], sign[order]) == pfd.judge(error, balance, sign)


def test_judge_fails_without_trip():
    error = np.array(SWEEP, dtype=float) * PS
    with pytest.raises(ValueError, match="never changes sign"):
        pfd.judge(error, np.full(error.size, 0.9), np.ones(error.size))


@pytest.mark.parametrize("change", ["nan", "short", "repeat"])
def test_judge_rejects_garbled_sweep(change):
    error, balance, sign = detector(SWEEP, 0.0)
    if change == "nan":
        balance[3] = np.nan
    elif change == "short":
        sign = sign[:-1]
    else:
        error[4] = error[5]
    with pytest.raises(ValueError):
        pfd.judge(error, balance, sign)


# multiplexer power-up

def test_settled_from_skips_start_up_periods():
    period = 143 * PS
    edges = np.concatenate(([0.0, 300 * PS, 330 * PS], 500 * PS + period * np.arange(10)))
    assert clkmux.settled_from(edges, period) == 3


def test_settled_from_steady_clock():
    edges = 1e-9 + 250 * PS * np.arange(8)
    assert clkmux.settled_from(edges, 250 * PS) == 0
    assert clkmux.settled_from(edges, 125 * PS) is None
    assert clkmux.settled_from(edges, 500 * PS) is None


def test_settled_from_late_runt():
    period = 143 * PS
    edges = list(period * np.arange(10))
    edges.insert(8, edges[7] + 40 * PS)
    first = clkmux.settled_from(np.array(edges), period)
    assert first == 9


def test_settled_from_dead_output():
    assert clkmux.settled_from(np.array([]), 143 * PS) is None
    assert clkmux.settled_from(np.array([1e-9]), 143 * PS) is None


@pytest.mark.parametrize("edges, period", [
    (np.array([0.0, np.nan, 2e-10]), 1e-10),
    (np.zeros((2, 2)), 1e-10),
    (np.array([0.0, 1e-10]), 0.0),
])
def test_settled_from_rejects_garbled_input(edges, period):
    with pytest.raises(ValueError):
        clkmux.settled_from(edges, period)


# divider sweep plan

@pytest.mark.parametrize("dco_ghz, top", [(10.58, 11.11), (13.04, 13.70), (8.26, 8.68)])
def test_input_top_has_margin(dco_ghz, top):
    assert divider.input_top(dco_ghz) == pytest.approx(top)
    assert divider.input_top(dco_ghz) >= 1.05 * dco_ghz


@pytest.mark.parametrize("dco_ghz", [0.0, -3.0, np.nan, np.inf])
def test_input_top_rejects_bad_measurement(dco_ghz):
    with pytest.raises(ValueError):
        divider.input_top(dco_ghz)


@pytest.mark.parametrize("top", [13.70, 11.11, 8.68])
def test_plan_covers_every_ratio_and_the_range(top):
    cases, prescaler = divider.plan(top)
    assert sorted(ratio for ghz, ratio, _ in cases if ghz == top) == list(range(16, 29))
    frequencies = {ghz for ghz, _, _ in cases}
    assert min(frequencies) == 2.5 and max(frequencies) == top
    assert {7.0, 4.0} <= frequencies
    assert {ghz for ghz, _ in prescaler} == frequencies
    assert {start for ghz, start in prescaler if ghz == top} == {"ramp", "random"}
    assert any(second for _, _, second in cases)
    assert (7.0, divider.POWER_RATIO, False) in cases


def test_plan_adds_a_middle_point_for_a_fast_corner():
    fast = {ghz for ghz, _, _ in divider.plan(13.70)[0]}
    slow = {ghz for ghz, _, _ in divider.plan(8.68)[0]}
    assert fast == {2.5, 4.0, 7.0, 10.35, 13.70}
    assert slow == {2.5, 4.0, 7.0, 8.68}


def test_plan_rejects_top_below_low_end():
    with pytest.raises(ValueError):
        divider.plan(2.0)


@pytest.mark.parametrize("top", [13.70, 11.11, 8.68])
def test_phases_spread_over_each_frequency(top):
    cases = divider.phased(divider.plan(top)[0])
    assert len(cases) == len(divider.plan(top)[0])
    assert [ghz for ghz, _, _, _ in cases] == sorted((ghz for ghz, _, _, _ in cases), reverse=True)
    at_top = [phase for ghz, _, phase, _ in cases if ghz == top]
    assert at_top[0] == pytest.approx(0.13)
    assert np.sort(np.diff(np.sort(at_top))) == pytest.approx(np.full(12, 1 / 13))
    low = [(ratio, phase, second) for ghz, ratio, phase, second in cases if ghz == 2.5]
    assert low == [(16, pytest.approx(0.13), True), (28, pytest.approx(0.63), False)]


@pytest.mark.parametrize("top", [13.70, 11.11, 8.68])
def test_lean_plan_keeps_the_top_and_the_lowest_frequency(top):
    cases, prescaler = divider.plan(top)
    cases = divider.phased(cases)
    kept, kept_prescaler = divider.lean(cases, prescaler, top)
    assert sorted(ratio for ghz, ratio, _, _ in kept if ghz == top) == list(range(16, 29))
    assert {ghz for ghz, _, _, _ in kept} == {2.5, top}
    assert [case for case in cases if case[0] == 2.5] == [case for case in kept if case[0] == 2.5]
    # every kept case is the very case of the whole sweep, release phase included
    assert all(case in cases for case in kept)
    assert any(second for _, _, _, second in kept)
    assert sorted(kept_prescaler) == sorted([(top, "ramp"), (top, "random"), (2.5, "ramp")])


@pytest.mark.parametrize("value, mode", [("", "lean"), ("full", "full"), ("lean", "lean")])
def test_sweep_mode_reads_the_environment(monkeypatch, value, mode):
    monkeypatch.setenv("MOISA_DIVIDER_SWEEP", value)
    assert divider.sweep_mode() == mode


def test_sweep_mode_refuses_an_unknown_value(monkeypatch):
    monkeypatch.setenv("MOISA_DIVIDER_SWEEP", "ful")
    with pytest.raises(spice.SimulationError):
        divider.sweep_mode()


def test_passing_range_grows_from_the_sweep_frequency():
    errors = {2.5: 0, 4.0: 0, 7.0: 0, 10.35: 0, 13.7: 0}
    assert divider.passing_range(errors, set()) == (13.7, 2.5)
    assert divider.passing_range(errors, {10.35}) == (7.0, 2.5)
    assert divider.passing_range(errors, {4.0, 13.7}) == (10.35, 7.0)
    assert divider.passing_range(errors, {7.0}) == (0.0, 0.0)


def test_passing_range_of_the_lean_sweep():
    errors = {2.5: 0, 11.11: 0}
    assert divider.passing_range(errors, set()) == (11.11, 2.5)
    assert divider.passing_range(errors, {2.5}) == (11.11, 11.11)
    assert divider.passing_range(errors, {11.11}) == (0.0, 0.0)


# divider runs

def fake_runs(monkeypatch, failures):
    """Replace spice.run by a stub that fails with the given messages in turn, then passes."""
    decks = []

    def run(deck, folder, name, outputs=()):
        decks.append(deck)
        if len(decks) <= len(failures):
            raise spice.SimulationError(failures[len(decks) - 1])
        return "moisa-done"

    monkeypatch.setattr(divider.spice, "run", run)
    return decks


CASE = {"name": "div", "output": "div.dat", "decks": ["tran 2p", "tran 1p"]}


def test_run_case_keeps_coarse_step(monkeypatch):
    decks = fake_runs(monkeypatch, [])
    assert divider.run_case(CASE, "folder") is False
    assert decks == ["tran 2p"]


def test_run_case_retries_a_collapsed_step(monkeypatch):
    decks = fake_runs(monkeypatch, ["doAnalyses: TRAN:  Timestep too small; time = 5e-09"])
    assert divider.run_case(CASE, "folder") is True
    assert decks == ["tran 2p", "tran 1p"]


@pytest.mark.parametrize("failures", [
    ["singular matrix"],
    ["Timestep too small", "Timestep too small"],
])
def test_run_case_raises_other_failures(monkeypatch, failures):
    fake_runs(monkeypatch, failures)
    with pytest.raises(spice.SimulationError):
        divider.run_case(CASE, "folder")


def test_run_case_does_not_repeat_the_same_deck(monkeypatch):
    fake_runs(monkeypatch, ["Timestep too small"])
    with pytest.raises(spice.SimulationError):
        divider.run_case(dict(CASE, decks=["tran 1p", "tran 1p"]), "folder")


def test_run_case_runs_a_fine_first_deck_once(monkeypatch):
    decks = fake_runs(monkeypatch, [])
    assert divider.run_case(dict(CASE, decks=["tran 1p", "tran 1p"]), "folder") is True
    assert decks == ["tran 1p"]


@pytest.mark.parametrize("process", ["ff", "tt", "ss"])
def test_every_corner_starts_at_the_coarse_step(process):
    env = {"name": process, "process": process, "header": "h.spice", "netlist": "n.spice", "vdd": VDD}
    coarse, fine = divider.divider_case(env, SHAPE, 4.0, 24, 0.13, False)["decks"]
    assert "\ntran 2p " in coarse and "\ntran 1p " in fine
    coarse, fine = divider.prescaler_case(env, SHAPE, 13.7, "ramp")["decks"]
    assert "\ntran 1.45985p " in coarse and "\ntran 1p " in fine


def test_second_release_keeps_its_phase_when_the_counts_change(monkeypatch):
    env = {"name": "tt", "process": "tt", "header": "h.spice", "netlist": "n.spice", "vdd": VDD}

    def reset_points():
        deck = divider.divider_case(env, SHAPE, 9.07, 16, 0.13, True)["decks"][0]
        line = next(line for line in deck.splitlines() if line.startswith("Vrst "))
        return line.split("pwl(")[1].rstrip(")").split()

    points = reset_points()
    monkeypatch.setattr(divider, "OUTPUT_PERIODS", divider.OUTPUT_PERIODS + 1)
    longer = reset_points()
    assert longer[-4:] == points[-4:]
    assert longer[:-8] == points[:-8] and longer[-8:-4] != points[-8:-4]


@pytest.mark.parametrize("period, step", [(1 / 13.69e9, 1.4608), (400 * PS, 2.0), (20 * PS, 1.0)])
def test_step_follows_the_input_period(period, step):
    assert divider.step_ps(period) == pytest.approx(step, abs=1e-3)


def test_deck_saves_only_what_it_writes():
    text = divider.control(10e-9, ["v(clk)", "v(mon)"], "pre.dat", 2.0)
    assert "save v(clk) v(mon)\ntran 2p 10n 0 2p\nwrdata pre.dat v(clk) v(mon)" in text


# divider and prescaler counts from waveforms

VDD = 0.7


def square(rises, width, stop, step=PS):
    """Samples of a 0 to VDD signal high for width after each rise, with 4 ps ramps."""
    time = np.arange(0.0, stop, step)
    knots, levels = [0.0], [0.0]
    for rise in rises:
        knots += [rise - 2 * PS, rise + 2 * PS, rise + width - 2 * PS, rise + width + 2 * PS]
        levels += [0.0, VDD, VDD, 0.0]
    knots.append(stop)
    levels.append(0.0)
    return time, np.interp(time, knots, levels)


def write_wrdata(path, time, columns):
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)


def divider_waves(tmp_path, ratio, counted, period=100 * PS, release=1012 * PS):
    """Divider case whose output rises after `counted` input periods, first from the release."""
    stop = release + (counted * (divider.OUTPUT_PERIODS + 1) + 3) * period
    clock_rises = np.arange(period, stop, period)
    time, clk = square(clock_rises, period / 2, stop)
    taker = clock_rises[clock_rises > release][0]
    first = taker + (counted - 1) * period + period / 2 + 20 * PS
    div_rises = first + counted * period * np.arange(divider.OUTPUT_PERIODS + 1)
    # output is held high before the release and falls half a count later
    div = square(div_rises, counted * period / 2, stop)[1]
    div[time < release] = VDD
    div[(time >= release) & (time < first - 10 * PS)] = 0.0
    rst_n = np.where(time > release, VDD, 0.0)
    write_wrdata(tmp_path / "div.dat", time, [clk, div, rst_n, np.full(time.size, -1e-5)])
    return dict(name="div", output="div.dat", period=period, ratio=ratio, resets=1)


def test_lean_case_counts_one_output_period(tmp_path):
    env = {"name": "tt", "process": "tt", "header": "h.spice", "netlist": "n.spice", "vdd": VDD}
    whole = divider.divider_case(env, SHAPE, 10.0, 20, 0.13, False)
    lean = divider.divider_case(env, SHAPE, 10.0, 20, 0.13, False, divider.LEAN_OUTPUT_PERIODS)
    assert whole["periods"] == 2 and lean["periods"] == 1
    assert whole["stop"] - lean["stop"] == pytest.approx(20 * whole["period"])
    case = divider_waves(tmp_path, 20, 20)
    case["periods"] = 1
    result = divider.analyse_divider(case, tmp_path, VDD)
    assert (result["errors"], result["first_errors"]) == (0, 0)
    case["periods"] = 3
    assert divider.analyse_divider(case, tmp_path, VDD)["errors"] == 1


@pytest.mark.parametrize("ratio", [16, 28])
def test_analyse_divider_counts_n(tmp_path, ratio):
    case = divider_waves(tmp_path, ratio, ratio)
    result = divider.analyse_divider(case, tmp_path, VDD)
    assert result["counts"] == [ratio] * divider.OUTPUT_PERIODS
    assert (result["errors"], result["first_errors"], result["held_errors"]) == (0, 0, 0)
    assert result["first_periods"][0] == pytest.approx(ratio + 0.5, abs=0.5)


@pytest.mark.parametrize("ratio, counted", [(24, 25), (25, 24)])
def test_analyse_divider_flags_a_wrong_count(tmp_path, ratio, counted):
    case = divider_waves(tmp_path, ratio, counted)
    result = divider.analyse_divider(case, tmp_path, VDD)
    assert result["errors"] == divider.OUTPUT_PERIODS
    assert result["first_errors"] >= 1


def test_analyse_divider_needs_its_release(tmp_path):
    case = divider_waves(tmp_path, 20, 20)
    with pytest.raises(spice.SimulationError, match="rst_n"):
        divider.analyse_divider(dict(case, resets=3), tmp_path, VDD)


def test_analyse_divider_rejects_garbled_file(tmp_path):
    (tmp_path / "div.dat").write_text("0 0 0\n1e-12 0.7 0.7\n")
    with pytest.raises((ValueError, spice.SimulationError)):
        divider.analyse_divider(dict(name="div", output="div.dat", period=1e-10, ratio=16, resets=1),
                                tmp_path, VDD)
    with pytest.raises(OSError):
        divider.analyse_divider(dict(name="div", output="none.dat", period=1e-10, ratio=16, resets=1),
                                tmp_path, VDD)


def prescaler_waves(tmp_path, counts, period=100 * PS):
    clock_rises = period * np.arange(1, sum(counts) + 40)
    stop = clock_rises[-1] + period
    time, clk = square(clock_rises, period / 2, stop)
    mon_rises = clock_rises[np.cumsum([5] + list(counts))] + 30 * PS
    mon = square(mon_rises, 10 * period, stop)[1]
    write_wrdata(tmp_path / "pre.dat", time, [clk, mon])
    return dict(name="pre", output="pre.dat", period=period)


def test_analyse_prescaler_counts_32(tmp_path):
    case = prescaler_waves(tmp_path, [32] * 5)
    result = divider.analyse_prescaler(case, tmp_path, VDD)
    assert result["counts"] == [32] * 4
    assert (result["errors"], result["worst"]) == (0, 32)


@pytest.mark.parametrize("counts, worst", [([32, 32, 31, 33, 32], 31), ([32, 33, 32, 30, 32], 30)])
def test_analyse_prescaler_flags_the_worst_count(tmp_path, counts, worst):
    result = divider.analyse_prescaler(prescaler_waves(tmp_path, counts), tmp_path, VDD)
    assert result["errors"] == 2
    assert result["worst"] == worst


def test_analyse_prescaler_counts_missing_periods(tmp_path):
    result = divider.analyse_prescaler(prescaler_waves(tmp_path, [32, 32]), tmp_path, VDD)
    assert result["errors"] == divider.OUTPUT_PERIODS - 1


def test_run_case_repeats_only_the_stalled_run(monkeypatch):
    decks = fake_runs(monkeypatch, ["Timestep too small"])
    assert divider.run_case(CASE, "folder") is True
    assert divider.run_case(CASE, "folder") is False
    assert decks == ["tran 2p", "tran 1p", "tran 2p"]


# bench cost

@pytest.mark.parametrize("bench", [divider, pfd])
def test_cost_counts_the_simulations_and_the_minutes(bench):
    before, _ = bench.cost(time.monotonic())
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
                    "while time.process_time() < end: pass"], check=True)
    after, wall = bench.cost(time.monotonic() - 90.0)
    assert 0.25 < after - before < 2.0
    assert wall == pytest.approx(1.5, abs=0.05)


def forced_times(text, name="vcompare"):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return np.array([float(word.rstrip("p")) * PS
                     for word in line.split("pwl(")[1].rstrip(")").split()[::2]])


def test_detector_deck_saves_its_outputs():
    text = pfd.sweep_deck({"header": "h.spice", "netlist": "n.spice"}, np.array([1e-12, -1e-12]), "sweep")
    assert "\n.tran 0.5p 1.33148e-08 0 40p\n" in text
    assert "\nsave v(ref) v(div) v(up) v(dn)\nrun\nwrdata sweep v(ref) v(div) v(up) v(dn)\n" in text


def test_detector_runs_end_off_their_step_grid():
    assert pfd.end(29.3e-9) == pytest.approx(29.3148e-9, abs=1e-18)
    text = pfd.reset_deck({"header": "h.spice", "netlist": "n.spice"}, 20e-12, -5e-12, "reset")
    assert "\n.tran 0.5p 2.93148e-08 0 40p\n" in text


@pytest.mark.parametrize("errors", [[1e-12, -1e-12], [-500e-12, 500e-12, 0.2e-12]])
def test_detector_windows_cover_every_compared_edge(errors):
    text = pfd.sweep_deck({"header": "h.spice", "netlist": "n.spice"}, np.array(errors), "sweep")
    times = forced_times(text)
    ref_rises = pfd.START + pfd.PERIOD * np.arange(len(errors) + 2)
    div_rises = ref_rises[1:len(errors) + 1] + np.array(errors)
    for edge in np.concatenate([ref_rises, div_rises]):
        start, end = edge + pfd.EDGE_WINDOW[0], edge + pfd.EDGE_WINDOW[1]
        near = times[(times > start - 0.5 * PS) & (times < end + 0.5 * PS)]
        assert near[0] <= start + 1e-18 and near[-1] >= end - 1e-18
        assert np.max(np.diff(near)) <= 0.5 * PS + 1e-18
    # the other source edges and the supply ramp get the coarser points
    others = forced_times(text, "vsource")
    ramp = others[others <= pfd.SUPPLY_RAMP + 1e-18]
    assert ramp[0] == 0 and ramp[-1] == pytest.approx(pfd.SUPPLY_RAMP)
    assert np.max(np.diff(ramp)) <= pfd.SOURCE_STEP + 1e-18
    fall = ref_rises[1] + pfd.PERIOD / 2
    near = others[(others >= fall + pfd.EDGE_WINDOW[0] - 1e-18) & (others <= fall + pfd.EDGE_WINDOW[1] + 1e-18)]
    assert near[0] == pytest.approx(fall + pfd.EDGE_WINDOW[0]) and np.max(np.diff(near)) <= pfd.SOURCE_STEP + 1e-18
    assert not np.any(np.abs(times - fall) < 0.5e-9)
    assert not np.any(np.abs(others - (fall + pfd.PERIOD / 4)) < 0.5e-9)


def test_detector_windows_follow_the_halved_step(monkeypatch):
    monkeypatch.setenv("MOISA_WINDOW_STEP_PS", "0.25")
    text = pfd.reset_deck({"header": "h.spice", "netlist": "n.spice"}, 20e-12, -5e-12, "reset")
    times = forced_times(text)
    edge = pfd.START + pfd.PERIOD
    inside = times[(times >= edge + pfd.EDGE_WINDOW[0]) & (times <= edge + pfd.EDGE_WINDOW[1])]
    assert np.max(np.diff(inside)) <= 0.25 * PS + 1e-18
    assert len(inside) > 250


# returning reference swept around force_dco

def pwl_edges(text):
    """(time, level) of each ramp's end in a clkmux PWL, levels as 0 or 1."""
    words = text[len("pwl("):-1].split()
    points = [(float(t), 0 if v == "0" else 1) for t, v in zip(words[::2], words[1::2])]
    return [(t, level) for (_, before), (t, level) in zip(points, points[1:]) if level != before]


@pytest.mark.parametrize("level, last, first", [("low", (10.51e-9, 0), 1), ("high", (8.51e-9, 1), 0)])
@pytest.mark.parametrize("offset", [-100 * PS, 0.0, 35 * PS])
def test_sweep_reference_returns_at_its_offset(level, last, first, offset):
    edges = pwl_edges(clkmux_sweep.reference(level, offset, 16.5e-9))
    stopped = [edge for edge in edges if edge[0] < clkmux_sweep.FORCE - 200 * PS]
    assert stopped[-1] == (pytest.approx(last[0]), last[1])
    back = edges[len(stopped)]
    assert back == (pytest.approx(clkmux_sweep.FORCE + offset + 10 * PS), first)
    assert edges[len(stopped) + 1][0] == pytest.approx(back[0] + clkmux.REF_PERIOD / 2)


def test_sweep_offsets_span_100_ps_in_5_ps_steps():
    offsets = clkmux_sweep.offsets()
    assert len(offsets) == 41
    assert offsets[0] == pytest.approx(-100 * PS) and offsets[-1] == pytest.approx(100 * PS)
    assert np.allclose(np.diff(offsets), 5 * PS)


def sweep_results(worst_at, worst_value):
    phases = {}
    for label in ("before", "after"):
        for level in clkmux_sweep.LEVELS:
            for offset in clkmux_sweep.offsets():
                phases[(label, level, offset)] = 45.0
    phases[worst_at] = worst_value
    return phases


@pytest.mark.parametrize("label, other", [("before", "after"), ("after", "before")])
def test_sweep_worst_is_the_smallest_of_its_own_cell(label, other):
    offsets = clkmux_sweep.offsets()
    phases = sweep_results((label, "high", offsets[3]), 12.5)
    assert clkmux_sweep.worst(phases, label) == 12.5
    assert clkmux_sweep.worst(phases, other) == 45.0
    last = phases.copy()
    last[(label, "low", offsets[-1])] = 11.0
    assert clkmux_sweep.worst(last, label) == 11.0
    text = clkmux_sweep.table(last)
    assert text.splitlines()[-1].split()[1:] == (
        ["45.0", "45.0", "11.0", "12.5"] if label == "after" else ["11.0", "12.5", "45.0", "45.0"])


def test_sweep_table_fails_on_a_missing_point():
    phases = sweep_results(("after", "low", 0.0), 40.0)
    del phases[("before", "high", clkmux_sweep.offsets()[7])]
    with pytest.raises(ValueError):
        clkmux_sweep.table(phases)
    with pytest.raises(ValueError):
        clkmux_sweep.worst({}, "after")


def test_sweep_refuses_a_file_without_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt clkmux vdd vss clk_dco ref sel_ref force_dco out\n.ends clkmux\n")
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("* no subcircuit here\n")
    env = {"netlist": str(netlist)}
    with pytest.raises(spice.SimulationError):
        clkmux_sweep.with_cell(env, garbled, tmp_path / "sweep")
    good = tmp_path / "good.sp"
    good.write_text(".subckt clkmux vdd vss clk_dco ref sel_ref force_dco out\nR1 vdd vss 1\n.ends clkmux\n")
    text = Path(clkmux_sweep.with_cell(env, good, tmp_path / "sweep")["netlist"]).read_text()
    assert text.lower().count(".subckt clkmux") == 1 and "R1 vdd vss 1" in text


def test_clkmux_is_clocked_through_the_tap():
    env = {"name": "tt", "process": "tt", "header": "h.spice", "netlist": "n.spice", "vdd": VDD}
    text = clkmux.deck(env, "duty", SHAPE, 1 / 7e9, clkmux.reference(4e-9), clkmux.levels([], 4e-9),
                       clkmux.levels([], 4e-9), 4e-9, "duty")
    assert "Xtap vdd 0 vdd tap_ring clk_dco dco_tap" in text.splitlines()
    assert "driver\n" not in text.split("Xref")[0].split(".ends driver")[1]


@pytest.mark.parametrize("dco_ghz, top", [(10.618, 11.15), (8.293, 8.71), (13.057, 13.71)])
def test_clkmux_top_lies_above_the_oscillator(dco_ghz, top):
    assert clkmux.input_top(dco_ghz) == pytest.approx(top)
    with pytest.raises(ValueError):
        clkmux.input_top(float("nan"))


@pytest.mark.parametrize("level", clkmux_sweep.LEVELS)
def test_sweep_judges_from_the_last_edge_before_the_stop(level):
    edges = pwl_edges(clkmux_sweep.reference(level, 0.0, 16.5e-9))
    stopped = [moment for moment, _ in edges if moment < clkmux_sweep.FORCE - 200 * PS]
    start = clkmux_sweep.judged_from(level)
    assert stopped[-2] < start < stopped[-1] - 10 * PS


# detector sweep points and guard breakpoints

def test_detector_sweep_keeps_the_points_near_the_trip(monkeypatch):
    monkeypatch.delenv("MOISA_PFD_SWEEP", raising=False)
    points = pfd.sweep_points()
    assert set(points) <= set(pfd.FULL_SWEEP_PS)
    assert [p for p in pfd.FULL_SWEEP_PS if abs(p) <= 3] == [p for p in points if abs(p) <= 3]
    assert min(points) == -500 and max(points) == 500
    monkeypatch.setenv("MOISA_PFD_SWEEP", "full")
    assert pfd.sweep_points() == pfd.FULL_SWEEP_PS
    monkeypatch.setenv("MOISA_PFD_SWEEP", "all")
    with pytest.raises(spice.SimulationError):
        pfd.sweep_points()


def test_guard_points_follow_each_edge_outside_the_finer_windows():
    windows = [(0.985e-9, 1.05e-9, 0.5 * PS), (1.15e-9, 1.2e-9, 2 * PS)]
    times = np.array(pfd.guard_points([1e-9], windows, 10e-9))
    assert times[0] == pytest.approx(1.05e-9 + pfd.GUARD_STEP)
    assert times[-1] <= 1e-9 + pfd.GUARD_TAIL + 1e-18
    assert not np.any((times > 1.15e-9 - 2 * PS) & (times < 1.2e-9 + 2 * PS))
    inside = times[times < 1.15e-9]
    assert np.diff(inside) == pytest.approx(np.full(inside.size - 1, pfd.GUARD_STEP))
    assert pfd.guard_points([9.9e-9], [], 10e-9)[-1] <= 10e-9


def test_detector_deck_guards_every_source_edge():
    text = pfd.reset_deck({"header": "h.spice", "netlist": "n.spice"}, 20e-12, -5e-12, "reset")
    guard = forced_times(text, "vguard")
    fall = pfd.START + 2.5 * pfd.PERIOD
    after = guard[(guard > fall) & (guard < fall + pfd.PERIOD / 4)]
    assert after.size and after[-1] >= fall + pfd.GUARD_TAIL - pfd.GUARD_STEP
    assert np.all(np.diff(after) <= pfd.GUARD_STEP + 1e-18)
    ramp = guard[(guard > 0) & (guard < pfd.START)]
    assert ramp.size and ramp[0] > pfd.SUPPLY_RAMP
    assert pfd.corner_source([], "vguard") == []


def test_run_case_keeps_the_stalled_log(monkeypatch, tmp_path):
    def run(deck, folder, name, outputs=()):
        (Path(folder) / (name + ".log")).write_text(deck)
        if "2p" in deck:
            raise spice.SimulationError("Timestep too small")

    monkeypatch.setattr(divider.spice, "run", run)
    assert divider.run_case(CASE, tmp_path) is True
    assert (tmp_path / "div_stalled.log").read_text() == "tran 2p"
    assert (tmp_path / "div.log").read_text() == "tran 1p"


def test_detector_passes_reach_each_point_from_both_sides():
    falling, rising = pfd.sweep_passes(pfd.SWEEP_PS, False)
    assert np.all(np.diff(falling) < 0) and np.all(np.diff(rising) > 0)
    assert sorted(falling) == pytest.approx(sorted(np.array(pfd.SWEEP_PS) * PS))
    first, second = pfd.sweep_passes(pfd.FULL_SWEEP_PS, True)
    assert len(first) + len(second) == len(pfd.FULL_SWEEP_PS)
    assert sorted(np.concatenate([first, second])) == pytest.approx(sorted(np.array(pfd.FULL_SWEEP_PS) * PS))
    assert not np.all(np.diff(first) < 0)


def test_pass_trip_is_the_first_turn_of_a_pass():
    falling = np.array([500, 2, 0.7, -0.4, -0.7, -3, -500]) * PS
    signs = np.array([1, 1, 1, 1, -1, -1, -1])
    assert pfd.pass_trip(falling, signs) == pytest.approx(-0.55 * PS)
    rising = falling[::-1]
    assert pfd.pass_trip(rising, -signs[::-1]) == pytest.approx(-0.55 * PS)
    assert pfd.pass_trip(rising, np.array([-1, -1, -1, -1, -1, 1, 1])) == pytest.approx(1.35 * PS)


@pytest.mark.parametrize("signs", [[1, 1, 1], [0, 1, -1], [1, -1]])
def test_pass_trip_rejects_a_pass_without_a_clean_turn(signs):
    errors = np.arange(len(signs), dtype=float) * PS
    if len(signs) == 2:
        errors = errors[:1]
    with pytest.raises(ValueError):
        pfd.pass_trip(errors, np.array(signs))


@pytest.mark.parametrize("deck", ["sweep", "reset"])
def test_detector_sources_rise_in_time(deck):
    env = {"header": "h.spice", "netlist": "n.spice"}
    if deck == "sweep":
        text = pfd.sweep_deck(env, np.array([1e-12, -1e-12, 20e-12]), "sweep")
    else:
        text = pfd.reset_deck(env, 20e-12, -5e-12, "reset")
    for name in ("Vref", "Vdiv", "Vrst"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        times = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()[::2]]
        assert np.all(np.diff(times) > 0), name


def test_detector_levels_leave_out_steps_past_the_stop():
    text = pfd.levels([(1e-9, 1), (3e-9, 0), (5e-9, 1)], 4e-9)
    assert text == "pwl(0 0 9.9e-10 0 1.01e-09 {vdd} 2.99e-09 {vdd} 3.01e-09 0 4e-09 0)"


def test_detector_repeats_a_stalled_run_at_the_old_step(monkeypatch, tmp_path):
    steps = []

    def run(deck, folder, name, outputs=()):
        (Path(folder) / (name + ".log")).write_text(deck)
        steps.append(deck)
        if deck == "40.0":
            raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(pfd.spice, "run", run)
    assert pfd.run_deck(str, tmp_path, "reset") is True
    assert steps == ["40.0", "4.0"]
    assert (tmp_path / "reset_stalled.log").read_text() == "40.0"
    assert pfd.run_deck(lambda step: "%g" % step, tmp_path, "sweep") is False


def test_detector_raises_other_failures(monkeypatch, tmp_path):
    def run(deck, folder, name, outputs=()):
        raise spice.SimulationError("singular matrix")

    monkeypatch.setattr(pfd.spice, "run", run)
    with pytest.raises(spice.SimulationError, match="singular"):
        pfd.run_deck(str, tmp_path, "reset")


def test_detector_fallback_deck_steps_at_the_old_maximum():
    env = {"header": "h.spice", "netlist": "n.spice"}
    text = pfd.reset_deck(env, 20e-12, -5e-12, "reset", pfd.FALLBACK_STEP_PS)
    assert "\n.tran 0.5p 2.930148e-08 0 4p\n" in text
