import numpy as np
import pytest

from benches import settle
from moisa import dco, loop, spice

PS = 1e-12
FS = 1e-15


def start_drift(index, drift=2 * PS):
    return drift * 4 * (1 - np.exp(-np.asarray(index) / 4.0))


def oscillator_runs(period, step, unit, low, high, count=20):
    """Edges of the three fit runs around a settled period at (low, rest), with a start-up
    drift that every run shares."""
    index = np.arange(count)
    shared = start_drift(index)
    runs = []
    for code, prop in ((low, 0), (low, dco.PROP_UNITS), (high, dco.PROP_REST)):
        own = period + step * (code - low) + unit * (prop - dco.PROP_REST)
        runs.append(100 * PS + index * own + shared)
    return runs


# band choice

def curve_periods(bands, a=100 * PS, b=3.8 * PS, c=0.02 * PS):
    bands = np.asarray(bands, dtype=float)
    return a + b * bands + c * bands ** 2


def test_coarse_curve_and_guess():
    bands = [point[0] for point in settle.SKETCH]
    curve = settle.coarse_curve(bands, curve_periods(bands))
    assert np.polyval(curve, 17) == pytest.approx(curve_periods(17), rel=1e-9, abs=0)
    assert settle.guess_band(curve, curve_periods(17) + 0.4 * PS) == 17
    assert settle.guess_band(curve, curve_periods(17) + 3.0 * PS) == 18


def test_coarse_curve_rejects_falling_period():
    bands = [point[0] for point in settle.SKETCH]
    with pytest.raises(ValueError, match="does not rise"):
        settle.coarse_curve(bands, curve_periods(bands, a=300 * PS, b=-3.8 * PS, c=0))


@pytest.mark.parametrize("periods", [[1e-10, np.nan, 3e-10], [1e-10, 2e-10],
                                     [1e-10, -2e-10, 3e-10]])
def test_coarse_curve_rejects_garbled_periods(periods):
    with pytest.raises(ValueError):
        settle.coarse_curve([0, 31, 63], periods)


def test_lock_band_moves_to_neighbour_nearer_middle():
    bands = [point[0] for point in settle.SKETCH]
    curve = settle.coarse_curve(bands, curve_periods(bands))
    step = 8 * FS
    empty = curve_periods(16)
    full = empty + step * dco.FINE_MAX
    # band 16 needs code 950, band 17 about 950 - 4.46 ps / 8 fs
    target = empty + 950 * step
    band, code = settle.lock_band(curve, 16, empty, full, target)
    shift = curve_periods(17) - curve_periods(16)
    assert band == 17
    assert code == pytest.approx(950 - shift / step, abs=1e-6)
    band, code = settle.lock_band(curve, 16, empty, full, empty + 500 * step)
    assert (band, round(code, 6)) == (16, 500)


def test_lock_band_fails_out_of_range():
    bands = [point[0] for point in settle.SKETCH]
    curve = settle.coarse_curve(bands, curve_periods(bands))
    empty = curve_periods(16)
    with pytest.raises(ValueError, match="no band"):
        settle.lock_band(curve, 16, empty, empty + 8 * FS * dco.FINE_MAX, empty - 20 * PS)
    with pytest.raises(ValueError, match="does not rise"):
        settle.lock_band(curve, 16, empty, empty - 8 * FS * dco.FINE_MAX, empty)


# fine and proportional steps

def test_fine_fit_known_oscillator():
    step, unit = 8.2 * FS, 4.1 * FS
    target = 166.667 * PS
    low, high = 333, 397
    period = target - step * 75.4
    result = settle.fine_fit(oscillator_runs(period, step, unit, low, high), low, high, target)
    assert result["step"] == pytest.approx(step, rel=1e-6, abs=0)
    assert result["unit"] == pytest.approx(unit, rel=1e-6, abs=0)
    assert result["unit_codes"] == pytest.approx(0.5, rel=1e-6)

    # the absolute period keeps the drift left in the window, the steps do not
    first, last = settle.FIT_FIRST, settle.FIT_FIRST + settle.FIT_PERIODS
    left = (start_drift(last) - start_drift(first)) / settle.FIT_PERIODS
    assert left > 0.1 * PS
    assert result["rest"] == pytest.approx(period + left, rel=1e-9, abs=0)
    assert result["code"] == pytest.approx(low + 75.4 - left / step, abs=1e-3)


def test_fine_fit_rejects_swapped_bank():
    runs = oscillator_runs(166 * PS, 8 * FS, 8 * FS, 333, 397)
    runs[0], runs[1] = runs[1], runs[0]
    with pytest.raises(ValueError, match="proportional unit"):
        settle.fine_fit(runs, 333, 397, 166.5 * PS)


def test_fine_fit_rejects_falling_period():
    runs = oscillator_runs(166 * PS, -8 * FS, -8 * FS, 333, 397)
    with pytest.raises(ValueError, match="does not rise"):
        settle.fine_fit(runs, 333, 397, 166.5 * PS)


def test_fine_fit_rejects_short_or_garbled_runs():
    runs = oscillator_runs(166 * PS, 8 * FS, 8 * FS, 333, 397)
    short = [runs[0], runs[1], runs[2][:settle.FIT_FIRST + settle.FIT_PERIODS]]
    with pytest.raises(ValueError, match="edges"):
        settle.fine_fit(short, 333, 397, 166.5 * PS)
    runs[1] = runs[1].copy()
    runs[1][5] = np.nan
    with pytest.raises(ValueError, match="finite"):
        settle.fine_fit(runs, 333, 397, 166.5 * PS)
    with pytest.raises(ValueError, match="three runs"):
        settle.fine_fit(runs[:2], 333, 397, 166.5 * PS)


def test_model_terms_in_ghz():
    fit = settle.model_terms(166.667 * PS, 8.24 * FS, 8.24 * FS, 0.75 * PS)
    assert float(fit["f0"]) == pytest.approx(6.0, rel=1e-4)
    assert float(fit["kf"]) == pytest.approx(-2.966e-4, rel=1e-3)
    assert float(fit["kp"]) == pytest.approx(float(fit["kf"]))
    assert float(fit["kc"]) == pytest.approx(-0.027, rel=1e-3)


# main run deck

def test_edge_windows_cover_every_edge():
    rises = loop.stepped_rises([settle.RELEASE], 4.6e-9, 40 * PS, 5)
    t_stop = rises[-1] + 0.5e-9
    times = np.array(settle.edge_windows(rises, t_stop, 5 * PS))
    assert np.all(np.diff(times) >= 5 * PS * (1 - 1e-9))
    assert times[0] > 0 and times[-1] <= t_stop
    before, after = settle.RISE_WINDOW
    for rise in rises:
        inside = times[(times >= rise - before) & (times <= rise + after)]
        assert len(inside) >= 47
        fall = rise + loop.REF_PERIOD / 2
        if fall < t_stop:
            assert np.any(np.abs(times - fall) < 5 * PS)

    # nothing between the windows
    fall = rises[2] + loop.REF_PERIOD / 2
    for start, end in ((rises[2] + settle.RISE_WINDOW[1], fall - settle.FALL_WINDOW[0]),
                       (fall + settle.FALL_WINDOW[1], rises[3] - settle.RISE_WINDOW[0])):
        assert not np.any((times > start + 5 * PS) & (times < end - 5 * PS))


def deck_setup(tmp_path):
    vvp = tmp_path / "rtl" / "moisa_cosim.vvp"
    vvp.parent.mkdir()
    vvp.write_text("")
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7}
    fit = settle.model_terms(166.667 * PS, 8.24 * FS, 8.24 * FS, 0.75 * PS)
    fit.update({"fine0": "430", "coarse0": "17"})
    rises = loop.stepped_rises([settle.RELEASE], 4.6e-9, 40 * PS, 4)
    folder = tmp_path / "run"
    folder.mkdir()
    return vvp, env, fit, rises, folder


def source_times(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    return np.array([float(word.rstrip("p")) * PS
                     for word in line.split("pwl(")[1].rstrip(")").split()[::2]])


def test_deck_saves_only_measured_nets(tmp_path):
    vvp, env, fit, rises, folder = deck_setup(tmp_path)
    t_stop = rises[-1] + 0.5e-9
    windows = settle.compare_windows(rises, settle.error_spans(len(rises) - 1), t_stop)
    deck = settle.settle_deck(env, folder, vvp, fit, rises, t_stop, "* settle",
                              settle.STEPS_PS[0], 17, 430, windows, 0.5 * PS)
    saves = [line for line in deck.splitlines() if line.startswith("save ")]
    assert saves == ["save " + " ".join("v(%s)" % net for net in settle.SAVES)]
    assert ".tran 1p" in deck and " 0 40p" in deck
    assert deck.count("vwindow ") == 1
    assert deck.count("vcompare ") == 1
    plain = settle.settle_deck(env, folder, vvp, fit, rises, t_stop, "* settle",
                               settle.STEPS_PS[1], 17, 430, windows, 0.5 * PS)
    assert "vwindow" not in plain and ".tran 5p" in plain
    assert plain.count("vcompare ") == 1


def test_deck_forces_the_window_step_over_each_compare(tmp_path):
    vvp, env, fit, rises, folder = deck_setup(tmp_path)
    t_stop = rises[-1] + 0.5e-9
    windows = settle.compare_windows(rises, settle.error_spans(len(rises) - 1), t_stop)
    for step in (0.5 * PS, 0.25 * PS):
        deck = settle.settle_deck(env, folder, vvp, fit, rises, t_stop, "* settle",
                                  settle.STEPS_PS[0], 17, 430, windows, step)
        forced = source_times(deck, "vcompare")
        coarse = source_times(deck, "vwindow")
        for start, end in windows:
            inside = forced[(forced >= start - 1e-18) & (forced <= end + 1e-18)]
            assert inside[0] == pytest.approx(start, abs=1e-17)
            assert inside[-1] == pytest.approx(end, abs=1e-17)
            assert np.max(np.diff(inside)) <= step * (1 + 1e-6)
            # the 5 ps breakpoints stay out of the windows
            assert not np.any((coarse > start - step) & (coarse < end + step))


def test_compare_windows_follow_the_error_spans():
    rises = loop.stepped_rises([settle.RELEASE], 4.6e-9, 40 * PS, 60)
    spans = settle.error_spans(60)
    assert spans[0] == spans[15] == (-15 * PS, (settle.START_PS + 5) * PS)
    assert spans[16] == spans[31] == (-10 * PS, 15 * PS)
    assert spans[32] == spans[59] == (-8 * PS, 8 * PS)
    assert settle.error_spans(60, widest=True) == [spans[0]] * 60
    windows = settle.compare_windows(rises, spans, rises[-1] + 0.5e-9)
    assert len(windows) == len(rises)
    before, after = settle.EDGE_WINDOW
    # the release edge has no divided edge beside it
    assert windows[0] == pytest.approx((settle.RELEASE + before, settle.RELEASE + after))
    assert windows[1] == pytest.approx((rises[1] - 15 * PS + before,
                                        rises[1] + (settle.START_PS + 5) * PS + after))
    assert windows[40] == pytest.approx((rises[40] - 8 * PS + before, rises[40] + 8 * PS + after))
    # the window of a rise near the end stops with the run
    windows = settle.compare_windows(rises, spans, rises[-1] + 20 * PS)
    assert windows[-1][1] == pytest.approx(rises[-1] + 20 * PS)
    with pytest.raises(ValueError):
        settle.compare_windows(rises[:3], spans[:5], 1e-6)


def test_outside_windows_names_compares_past_their_window():
    delay = 11 * PS
    rises = loop.stepped_rises([settle.RELEASE], 4.6e-9, 40 * PS, 40)
    windows = settle.compare_windows(rises, settle.error_spans(40), rises[-1] + 0.5e-9)
    refs = np.array(rises[1:]) + delay
    errors = np.zeros(len(refs))
    errors[:3] = [40 * PS, 33 * PS, -14 * PS]
    assert settle.outside_windows(windows, refs, errors, delay) == []
    errors[20] = 16 * PS
    errors[35] = -9 * PS
    assert settle.outside_windows(windows, refs, errors, delay) == [20, 35]
    # edges taken back by the wrong buffer delay leave the settled windows
    errors[20] = errors[35] = 0
    assert 35 in settle.outside_windows(windows, refs, errors, delay - 20 * PS)


def test_cpu_seconds_counts_own_time():
    before = settle.cpu_seconds()
    sum(k * k for k in range(200000))
    assert settle.cpu_seconds() > before


# folded fit runs against their written-out twin

class FakeFolded:
    retries = 0

    def run(self, env, folder, name, settings, run):
        return run(dict(env, folded=True))


def fake_step_run(offset):
    """step_run stand-in whose folded runs are `offset` a period slower than written out."""
    def step_run(env, folder, settings, times, stop, step_ps=None):
        (band, code, prop), = settings
        period = 166 * PS + 8 * FS * (code - 333) + 8 * FS * (prop - dco.PROP_REST)
        if env.get("folded"):
            period += offset
        edges = 100 * PS + np.arange(20) * period + start_drift(np.arange(20))
        return edges[edges < stop], None, None, None
    return step_run


def test_fine_runs_pass_a_folding_within_tolerance(monkeypatch, tmp_path):
    monkeypatch.setattr(dco, "step_run", fake_step_run(1 * FS))
    runs, error = settle.fine_runs({}, tmp_path, 17, 333, 397, 166.67 * PS, 1, FakeFolded())
    assert len(runs) == 3
    assert error == pytest.approx(1 * FS, rel=1e-6)
    result = settle.fine_fit(runs, 333, 397, 166.5 * PS)
    assert result["step"] == pytest.approx(8 * FS, rel=1e-6)
    assert result["unit_codes"] == pytest.approx(1.0, rel=1e-6)


def test_fine_runs_refuse_a_folding_off_its_twin(monkeypatch, tmp_path):
    monkeypatch.setattr(dco, "step_run", fake_step_run(8 * FS))
    with pytest.raises(spice.SimulationError, match="written-out twin"):
        settle.fine_runs({}, tmp_path, 17, 333, 397, 166.67 * PS, 1, FakeFolded())


def test_fine_runs_without_the_check_skip_the_twin(monkeypatch, tmp_path):
    calls = []
    step_run = fake_step_run(8 * FS)

    def counted(env, folder, settings, times, stop, step_ps=None):
        calls.append(env.get("folded", False))
        return step_run(env, folder, settings, times, stop, step_ps)

    monkeypatch.setattr(dco, "step_run", counted)
    runs, error = settle.fine_runs({}, tmp_path, 17, 333, 397, 166.67 * PS, 1, FakeFolded(), check=False)
    assert error is None and len(runs) == 3
    assert calls == [True, True, True]


@pytest.mark.parametrize("value, check", [(None, False), ("", False), ("0", False), ("1", True)])
def test_fold_check_reads_the_environment(monkeypatch, value, check):
    if value is None:
        monkeypatch.delenv("MOISA_SETTLE_FOLD_CHECK", raising=False)
    else:
        monkeypatch.setenv("MOISA_SETTLE_FOLD_CHECK", value)
    assert settle.fold_check() is check


def test_fold_check_refuses_an_unknown_value(monkeypatch):
    monkeypatch.setenv("MOISA_SETTLE_FOLD_CHECK", "yes")
    with pytest.raises(spice.SimulationError):
        settle.fold_check()
