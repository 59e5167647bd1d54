import numpy as np
import pytest

from moisa import measure

PS = 1e-12
F_CLK = 6e9
T_CLK = 1 / F_CLK
T_REF = 4e-9


def clock(transitions, start_high, stop, slope=2 * PS, step=1 * PS, offset=0.3 * PS):
    """Piecewise-linear clock between 0 and 1 whose 0.5 crossings are the given times."""
    knots, levels = [0.0], [float(start_high)]
    level = float(start_high)
    for time in transitions:
        knots += [time - slope / 2, time + slope / 2]
        levels += [level, 1 - level]
        level = 1 - level
    knots.append(stop)
    levels.append(level)
    t = np.arange(offset, stop, step)
    return t, np.interp(t, knots, levels)


def regular_clock(period, high, count, start=20 * PS, slope=2 * PS):
    rises = start + period * np.arange(count)
    transitions = np.column_stack((rises, rises + high)).ravel()
    return transitions, rises[-1] + period


def modulated_edges(deviations, count=24 * 64, detrend_drift=0.0):
    """Clock edges at 6 GHz with a timing deviation (seconds, phase) at each reference harmonic."""
    nominal = T_CLK * np.arange(count)
    edges = nominal + detrend_drift * np.arange(count) ** 2
    for k, (peak, phase) in enumerate(deviations, start=1):
        edges = edges + peak * np.sin(2 * np.pi * k * nominal / T_REF + phase)
    return edges


def expected_dbc(peak):
    beta = 2 * np.pi * F_CLK * peak
    return 20 * np.log10(beta / 2)


# crossings

def test_crossings_interpolate_both_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, edge="fall") == pytest.approx([1.75, 3.75])


def test_crossings_of_uneven_steps():
    t = np.array([0.0, 1.0, 5.0])
    v = np.array([-1.0, 1.0, -3.0])
    assert measure.crossings(t, v, 0.0) == pytest.approx([0.5])
    assert measure.crossings(t, v, 0.0, edge="fall") == pytest.approx([2.0])


def test_crossings_of_sampled_clock():
    transitions, stop = regular_clock(T_CLK, 0.475 * T_CLK, 10)
    t, v = clock(transitions, False, stop)
    assert measure.crossings(t, v, 0.5) == pytest.approx(transitions[0::2], abs=1e-16)
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx(transitions[1::2], abs=1e-16)


@pytest.mark.parametrize("t, v, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "samples"),
    ([0.0], [0.0], "at least 2"),
    ([], [], "at least 2"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "NaN"),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0], "NaN"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "increasing"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "increasing"),
    ("0 1 2", [0.0, 1.0, 0.0], "numeric"),
    ([0.0, 1.0, 2.0], ["0", "1", "0"], "numeric"),
    ([[0.0, 1.0], [2.0, 3.0]], [0.0, 1.0], "dimensional"),
])
def test_crossings_reject_bad_samples(t, v, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, 0.5)


def test_crossings_reject_unknown_edge():
    with pytest.raises(ValueError, match="edge"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge="both")


# periods and frequency

def test_periods_and_frequency():
    edges = np.array([0.0, 1.0, 3.0, 4.0]) * T_CLK
    assert measure.periods(edges) == pytest.approx(np.array([1.0, 2.0, 1.0]) * T_CLK)
    assert measure.frequency(edges) == pytest.approx(0.75 * F_CLK)


def test_frequency_of_6ghz_clock():
    edges = 5e-9 + T_CLK * np.arange(601)
    assert measure.frequency(edges) == pytest.approx(F_CLK, rel=1e-12)


@pytest.mark.parametrize("function", [measure.periods, measure.frequency])
@pytest.mark.parametrize("edges, message", [
    ([], "at least 2"),
    ([1e-9], "at least 2"),
    ([1e-9, np.nan, 2e-9], "NaN"),
    ([2e-9, 1e-9], "increasing"),
    ("edges", "numeric"),
])
def test_periods_reject_bad_edges(function, edges, message):
    with pytest.raises(ValueError, match=message):
        function(edges)


# duty

def test_duty_of_sampled_6ghz_clock():
    transitions, stop = regular_clock(T_CLK, 0.475 * T_CLK, 30, slope=20 * PS)
    t, v = clock(transitions, False, stop, slope=20 * PS)
    result = measure.duty(t, v, 0.5)
    assert result.size == 29
    assert result == pytest.approx(0.475, abs=1e-3)
    assert measure.duty(t, 1 - v, 0.5) == pytest.approx(0.525, abs=1e-3)


def test_duty_starting_high():
    transitions, stop = regular_clock(150 * PS, 60 * PS, 6)
    t, v = clock(transitions[1:], True, stop)
    assert measure.duty(t, v, 0.5) == pytest.approx(0.4, abs=1e-3)


def test_duty_needs_a_whole_period():
    t, v = clock([20 * PS, 90 * PS], False, 200 * PS)
    with pytest.raises(ValueError, match="whole period"):
        measure.duty(t, v, 0.5)
    with pytest.raises(ValueError, match="whole period"):
        measure.duty(t, np.zeros_like(t), 0.5)


def test_duty_rejects_garbled_samples():
    with pytest.raises(ValueError, match="NaN"):
        measure.duty([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(ValueError, match="at least 2"):
        measure.duty([], [], 0.5)



def test_mean_duty_reads_the_last_periods():
    high = np.r_[np.full(10, 0.30), np.full(4, 0.45)] * T_CLK
    rises = 20 * PS + T_CLK * np.arange(15)
    transitions = np.column_stack((rises[:-1], rises[:-1] + high)).ravel()
    t, v = clock(np.r_[transitions, rises[-1]], False, rises[-1] + 0.2 * T_CLK, slope=10 * PS)
    assert measure.mean_duty(t, v, 0.5, 4) == pytest.approx(0.45, abs=1e-3)
    assert measure.mean_duty(t, v, 0.5, 8) == pytest.approx(0.375, abs=1e-3)
    assert measure.mean_duty(t, 1 - v, 0.5, 3) == pytest.approx(0.55, abs=1e-3)


def test_mean_duty_rejects_too_few_periods_and_garbled_samples():
    transitions, stop = regular_clock(150 * PS, 60 * PS, 4)
    t, v = clock(transitions, False, stop)
    with pytest.raises(ValueError, match="3 whole periods"):
        measure.mean_duty(t, v, 0.5, 4)
    with pytest.raises(ValueError, match="positive integer"):
        measure.mean_duty(t, v, 0.5, 0)
    with pytest.raises(ValueError, match="NaN"):
        measure.mean_duty([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5, 1)


def test_extremes_in_both_orders():
    assert measure.extremes([48.2, 51.7, 49.0]) == (0, 1)
    assert measure.extremes([51.7, 48.2, 49.0]) == (1, 0)
    assert measure.extremes([49.0, 49.0]) == (0, 0)


def test_extremes_reject_garbled_values():
    with pytest.raises(ValueError, match="no values"):
        measure.extremes([])
    with pytest.raises(ValueError, match="NaN"):
        measure.extremes([50.0, np.nan])
    with pytest.raises(ValueError, match="numeric"):
        measure.extremes(["50", "51"])


# time error

def test_time_error_of_late_divider():
    ref = 1e-9 + T_REF * np.arange(20)
    times, error = measure.time_error(ref, ref + 12.3 * PS)
    assert times == pytest.approx(ref)
    assert error / PS == pytest.approx(np.full(20, 12.3), abs=1e-6)


def test_time_error_of_early_divider():
    ref = 1e-9 + T_REF * np.arange(20)
    times, error = measure.time_error(ref, ref - 12.3 * PS)
    assert times == pytest.approx(ref)
    assert error / PS == pytest.approx(np.full(20, -12.3), abs=1e-6)


def test_time_error_picks_nearest_edge():
    ref = T_REF * np.arange(1, 5)
    div = np.sort(np.concatenate((ref + 5 * PS, ref - 30 * PS)))
    _, error = measure.time_error(ref, div)
    assert error / PS == pytest.approx(np.full(4, 5.0), abs=1e-6)


def test_time_error_drops_unpaired_reference_edges():
    ref = T_REF * np.arange(10)
    div = np.delete(ref, [5, 6]) + 12.3 * PS
    times, error = measure.time_error(ref, div)
    assert times == pytest.approx(np.delete(ref, [5, 6]))
    assert error / PS == pytest.approx(np.full(8, 12.3), abs=1e-6)


@pytest.mark.parametrize("ref, div, message", [
    (T_REF * np.arange(10), [100 * T_REF], "no divided edge"),
    ([T_REF], [T_REF], "at least 2"),
    (T_REF * np.arange(10), [], "at least 1"),
    (T_REF * np.arange(10), [np.nan], "NaN"),
    (T_REF * np.arange(10)[::-1], T_REF * np.arange(10), "increasing"),
    ("ref", T_REF * np.arange(10), "numeric"),
])
def test_time_error_rejects(ref, div, message):
    with pytest.raises(ValueError, match=message):
        measure.time_error(ref, div)


# divided count

def test_counts_between_with_one_short_interval():
    fast = T_CLK * np.arange(100)
    slow = fast[[0, 20, 40, 59, 79, 99]]
    assert list(measure.counts_between(fast, slow)) == [20, 20, 19, 20, 20]
    assert list(measure.counts_between(fast, slow + 0.3 * T_CLK)) == [20, 20, 19, 20, 20]


def test_counts_between_includes_the_opening_edge_only():
    fast = T_CLK * np.arange(100)
    slow = np.array([0.5, 20.0, 40.5]) * T_CLK
    assert list(measure.counts_between(fast, slow)) == [19, 21]


def test_counts_between_counts_nothing_outside():
    fast = T_CLK * np.arange(10)
    slow = np.array([20.5, 24.5]) * T_CLK
    assert list(measure.counts_between(fast, slow)) == [0]


@pytest.mark.parametrize("fast, slow, message", [
    ([], [0.0, 1e-9], "at least 1"),
    (T_CLK * np.arange(10), [0.0], "at least 2"),
    (T_CLK * np.arange(10), [0.0, np.nan], "NaN"),
    (T_CLK * np.arange(10)[::-1], [0.0, 1e-9], "increasing"),
])
def test_counts_between_rejects(fast, slow, message):
    with pytest.raises(ValueError, match=message):
        measure.counts_between(fast, slow)


# reference spur

def test_spur_of_modulated_clock():
    edges = modulated_edges([(0.5 * PS, 0.7)])
    worst, per_harmonic = measure.spur_dbc(edges, T_REF)
    assert worst == pytest.approx(expected_dbc(0.5 * PS), abs=0.5)
    assert per_harmonic[0] == pytest.approx(worst)
    assert per_harmonic.size == 3
    assert np.all(per_harmonic[1:] < -100)


def test_spur_of_clean_clock():
    worst, per_harmonic = measure.spur_dbc(3e-9 + T_CLK * np.arange(24 * 64), T_REF)
    assert worst < -100
    assert np.all(per_harmonic < -100)


@pytest.mark.parametrize("deviations, largest", [
    ([(0.5 * PS, 0.3), (0.1 * PS, 1.1)], 0),
    ([(0.1 * PS, 0.3), (0.5 * PS, 1.1)], 1),
    ([(0.1 * PS, 0.3), (0.05 * PS, 1.1), (0.5 * PS, 2.0)], 2),
])
def test_spur_reports_largest_harmonic(deviations, largest):
    worst, per_harmonic = measure.spur_dbc(modulated_edges(deviations), T_REF)
    assert worst == pytest.approx(expected_dbc(0.5 * PS), abs=0.5)
    assert np.argmax(per_harmonic) == largest
    for k, (peak, _) in enumerate(deviations):
        assert per_harmonic[k] == pytest.approx(expected_dbc(peak), abs=0.5)


def test_spur_with_quadratic_trend():
    edges = modulated_edges([(0.5 * PS, 0.7)], detrend_drift=1e-17)
    worst, _ = measure.spur_dbc(edges, T_REF, detrend=2)
    assert worst == pytest.approx(expected_dbc(0.5 * PS), abs=0.5)
    clean = modulated_edges([], detrend_drift=1e-17)
    assert measure.spur_dbc(clean, T_REF, detrend=2)[0] < -100


@pytest.mark.parametrize("edges, ref_period, options, message", [
    (T_CLK * np.arange(47), T_REF, {}, "two reference periods"),
    ([], T_REF, {}, "at least 2"),
    (T_CLK * np.arange(100), 0.0, {}, "positive"),
    (T_CLK * np.arange(100), np.nan, {}, "positive"),
    (np.append(T_CLK * np.arange(100), np.nan), T_REF, {}, "NaN"),
    (T_CLK * np.arange(100)[::-1], T_REF, {}, "increasing"),
    ("edges", T_REF, {}, "numeric"),
    (T_CLK * np.arange(100), T_REF, {"harmonics": 0}, "harmonics"),
    (T_CLK * np.arange(100), T_REF, {"harmonics": 13}, "half the clock"),
    (T_CLK * np.arange(100), T_REF, {"detrend": 0}, "detrend"),
])
def test_spur_rejects(edges, ref_period, options, message):
    with pytest.raises(ValueError, match=message):
        measure.spur_dbc(edges, ref_period, **options)


# glitch width

def test_shortest_phase_of_clean_clock():
    transitions, stop = regular_clock(150 * PS, 75 * PS, 8)
    t, v = clock(transitions, False, stop)
    assert measure.shortest_phase_pct(t, v, 0.5) == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("position", [0, 3, 7])
def test_shortest_phase_of_runt_high(position):
    transitions, stop = regular_clock(150 * PS, 75 * PS, 8)
    transitions[2 * position + 1] = transitions[2 * position] + 10 * PS
    t, v = clock(transitions, False, stop)
    assert measure.shortest_phase_pct(t, v, 0.5) == pytest.approx(100 * 10 / 150, abs=0.1)


@pytest.mark.parametrize("first, second", [(10 * PS, 30 * PS), (30 * PS, 10 * PS)])
def test_shortest_phase_of_runt_low(first, second):
    transitions, stop = regular_clock(150 * PS, 75 * PS, 10)
    transitions[2] = transitions[1] + first
    transitions[16] = transitions[15] + second
    t, v = clock(transitions, False, stop)
    assert measure.shortest_phase_pct(t, v, 0.5) == pytest.approx(100 * 10 / 150, abs=0.1)


def test_shortest_phase_uses_shorter_period():
    rises = np.array([0, 250, 500, 750, 1000, 1150, 1300, 1450]) * PS + 20 * PS
    highs = np.array([125, 125, 125, 125, 60, 75, 75, 75]) * PS
    t, v = clock(np.column_stack((rises, rises + highs)).ravel(), False, rises[-1] + 150 * PS)
    assert measure.shortest_phase_pct(t, v, 0.5) == pytest.approx(100 * 60 / 150, abs=0.1)


def test_shortest_phase_needs_two_periods():
    transitions, stop = regular_clock(150 * PS, 75 * PS, 2)
    t, v = clock(transitions, False, stop)
    with pytest.raises(ValueError, match="two periods"):
        measure.shortest_phase_pct(t, v, 0.5)
    with pytest.raises(ValueError, match="NaN"):
        measure.shortest_phase_pct([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
