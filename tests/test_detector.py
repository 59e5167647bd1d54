import queue

import numpy as np
import pytest

from moisa import detector, loop

ENV = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7}


def _points(text):
    values = text.replace("{vdd*", "").replace("}", "").replace("p", "").split()
    return np.array(values, dtype=float).reshape(-1, 2)


def test_trip_deck_places_the_reference_a_steady_clock_and_the_windows():
    rises = [1e-9, 5.1e-9, 9.0e-9]
    windows = [(5.09e-9, 5.16e-9)]
    deck = detector.trip_deck(ENV, rises, 9.5e-9, "sweep", windows)
    assert "xpfd vdd 0 ref div div_rst_n up dn pfd" in deck
    assert "xmux vdd 0 osc_out ref sel_ref force_dco mux_out clkmux" in deck
    assert "wrdata sweep v(ref) v(div) v(up) v(dn) v(ref_src)\n" in deck
    points = _points(deck.split("vref ref_src 0 pwl(")[1].split(")")[0])
    rising = points[1:][np.diff(points[:, 1]) > 0]
    assert rising[:, 0] == pytest.approx([1010.0, 5110.0, 9010.0])
    clock = deck.split("vclk clk_drive 0 pwl(")[1].split(")")[0].replace("{vdd*0.98}", "0.98").split()
    times = np.array(clock[0::2], dtype=float).reshape(-1)
    levels = np.array(clock[1::2], dtype=float)
    starts = times[1:][np.diff(levels) > 0]
    assert np.diff(starts) == pytest.approx(4e-9 / 24, rel=1e-9)
    assert levels.max() == pytest.approx(0.98)
    assert "xtap vdd 0 vdd clk_src clk dco_tap" in deck
    corners = deck.split("vwindow vwindow_node 0 pwl(")[1].split(")")[0].split()[::2]
    forced = np.array([float(word.rstrip("p")) for word in corners])
    inside = forced[forced >= 5090]
    assert inside[0] == pytest.approx(5090) and inside[-1] == pytest.approx(5160)
    assert np.diff(inside).max() <= 0.5 + 1e-9
    assert deck.index("vwindow") < deck.index(".tran")
    assert "vwindow" not in detector.trip_deck(ENV, rises, 9.5e-9, "sweep")


def test_sweep_windows_cover_both_edges_of_each_compare():
    first, delay = 5.03e-9, 25e-12
    rises = [1e-9] + [first + k * loop.REF_PERIOD - error - delay for k, error in enumerate([3e-12, -4e-12])]
    windows = detector.sweep_windows(rises, first, delay, margin=2e-12)
    assert windows[0] == pytest.approx((first - 3e-12 - 2e-12 - 15e-12, first + 2e-12 + 45e-12))
    later = first + loop.REF_PERIOD
    assert windows[1] == pytest.approx((later - 2e-12 - 15e-12, later + 4e-12 + 2e-12 + 45e-12))


def test_sweep_trip_takes_the_first_turn_in_sweep_order():
    errors = np.array([4.0, 3.977, 3.928, 3.938, 3.883, 3.884]) * 1e-12
    signs = np.array([1, 1, 1, -1, -1, -1])
    trip, (low, high) = detector.sweep_trip(errors, signs, falling=True)
    assert trip == pytest.approx(3.933e-12) and (low, high) == pytest.approx((3.928e-12, 3.938e-12))
    rising = np.array([3.05, 4.024, 4.058, 4.062, 4.05]) * 1e-12
    trip, _ = detector.sweep_trip(rising, np.array([-1, -1, 1, 1, 1]), falling=False)
    assert trip == pytest.approx(4.041e-12)


@pytest.mark.parametrize("signs, falling", [([-1, -1, -1], True), ([1, 1, 1], True), ([1, 1, 1], False),
                                            ([1, 0, -1], True), ([1, -1], True)])
def test_sweep_trip_refuses_a_sweep_that_brackets_nothing(signs, falling):
    with pytest.raises(ValueError):
        detector.sweep_trip(np.array([3.0, 2.0, 1.0]) * 1e-12, np.array(signs), falling)


def test_check_windows_passes_covered_edges_on_a_fine_step():
    windows = [(1e-9, 1.1e-9), (5e-9, 5.1e-9)]
    t = np.concatenate([np.arange(0, 1e-9, 2e-12), np.arange(1e-9, 1.1e-9 + 1e-15, 0.25e-12),
                        np.arange(1.102e-9, 5e-9, 2e-12), np.arange(5e-9, 5.1e-9 + 1e-15, 0.25e-12),
                        [5.2e-9]])
    edges = [[1.02e-9, 1.016e-9], [5.02e-9, 5.015e-9]]
    assert detector.check_windows(t, edges, windows, 0.5e-12) == pytest.approx(0.25e-12, rel=1e-3)
    with pytest.raises(detector.spice.SimulationError):
        detector.check_windows(t, edges, windows, 0.2e-12)
    with pytest.raises(detector.spice.SimulationError):
        detector.check_windows(t, [[1.02e-9, 1.06e-9]], windows, 0.5e-12)
    with pytest.raises(ValueError):
        detector.check_windows(t, edges, windows + [(9e-9, 9.1e-9)], 0.5e-12)


def _fake_runs(monkeypatch, trip, hysteresis, scatter, first, delay):
    """Sweeps of a hysteretic detector whose measured errors scatter about where they were
    placed, read on a grid that is fine inside the windows."""
    decks, niceness = {}, {}
    scatters = np.random.default_rng(7)

    def trip_deck(env, rises, stop, output, windows=(), step=detector.WINDOW_STEP, n=24):
        decks[output] = (list(rises), list(windows), step)
        return output

    def run(deck, folder, name, outputs=(), **options):
        return ""

    def run_many(jobs, count=None, nice=0):
        for deck, folder, label, outputs in jobs:
            niceness[label] = nice

    def read_sweep(path, vdd):
        rises, windows, step = decks[path.name]
        references = np.array(rises[1:]) + delay
        divided = first + loop.REF_PERIOD * np.arange(references.size)
        fine = [np.arange(start, end, step / 2) for start, end in windows]
        t = np.unique(np.concatenate([np.arange(0.0, references[-1] + 0.3e-9, 2e-12)] + fine))
        if path.name == "base":
            return {"t": t, "ref_edges": np.array(rises) + delay, "div_edges": np.array([0.1e-9, first]),
                    "source_edges": np.array(rises), "errors": np.array([]), "signs": np.array([]),
                    "paired": np.zeros((0, 2))}
        errors = divided - references + scatter * scatters.uniform(-1, 1, references.size)
        signs, last = [], 1 if errors[0] > trip else -1
        for error in errors:
            last = 1 if error > trip + (-0.5 if last > 0 else 0.5) * hysteresis else -1
            signs.append(last)
        paired = np.column_stack([references, references + errors])
        return {"t": t, "errors": errors[:-1], "signs": np.array(signs[:-1]), "paired": paired[:-1],
                "ref_edges": references, "div_edges": divided, "source_edges": np.array(rises[1:])}

    monkeypatch.setattr(detector, "trip_deck", trip_deck)
    monkeypatch.setattr(detector.spice, "run", run)
    monkeypatch.setattr(detector.spice, "run_many", run_many)
    monkeypatch.setattr(detector, "read_sweep", read_sweep)
    return decks, niceness


@pytest.mark.parametrize("trip, hysteresis, scatter", [(2.3e-12, 0.2e-12, 0.0), (-4.1e-12, 0.28e-12, 0.0),
                                                       (0.5e-12, 0.0, 0.0), (1.234e-12, 0.163e-12, 0.0),
                                                       (3.97e-12, 0.43e-12, 0.0), (3.97e-12, 0.11e-12, 0.01e-12),
                                                       (2.33e-12, 0.12e-12, 0.01e-12), (1.29e-12, 0.2e-12, 0.005e-12)])
def test_rounds_resolve_a_hysteretic_trip(monkeypatch, tmp_path, trip, hysteresis, scatter):
    first, delay = detector.RELEASE + loop.REF_PERIOD + 30e-12, 25e-12
    decks, niceness = _fake_runs(monkeypatch, trip, hysteresis, scatter, first, delay)
    rounds = queue.Queue()
    result = detector.characterise(ENV, tmp_path, rounds, late_from=2, nice=5)
    assert sorted(decks) == ["base", "falling0", "falling1", "falling2", "falling3", "rising1", "rising2",
                             "rising3"]
    assert {label for label, nice in niceness.items() if nice} == {"falling2", "rising2", "falling3",
                                                                   "rising3"}
    assert result.offset == pytest.approx(trip, abs=0.017e-12 + scatter)
    assert result.hysteresis == pytest.approx(hysteresis, abs=0.034e-12 + 2 * scatter)
    assert result.after_dn - result.after_up == pytest.approx(result.hysteresis)
    assert result.step < 0.034e-12 + 2 * scatter
    assert result.scatter <= 2 * scatter + 1e-18
    assert 0 < result.window_step <= detector.WINDOW_STEP
    reported = [rounds.get_nowait() for _ in range(3)]
    assert [item[0] for item in reported] == [1, 2, 3] and rounds.empty()
    assert reported[0][1] == pytest.approx(trip, abs=0.55e-12)
    assert reported[2][1:] == (result.offset, result.hysteresis, result.step)
    # every sweep forces its step over each compare it places
    for label, (rises, windows, step) in decks.items():
        assert step == detector.WINDOW_STEP
        assert (label == "base") == (not windows)


def test_rounds_take_a_halved_step_through(monkeypatch, tmp_path):
    first, delay = detector.RELEASE + loop.REF_PERIOD + 30e-12, 25e-12
    decks, _ = _fake_runs(monkeypatch, 2.0e-12, 0.1e-12, 0.0, first, delay)
    result = detector.characterise(ENV, tmp_path, step=0.25e-12)
    assert {step for label, (_, _, step) in decks.items() if label != "base"} == {0.25e-12}
    assert result.window_step <= 0.25e-12


def test_rounds_fail_a_sweep_that_never_turns(monkeypatch, tmp_path):
    first, delay = detector.RELEASE + loop.REF_PERIOD + 30e-12, 25e-12
    _fake_runs(monkeypatch, 40e-12, 0.1e-12, 0.0, first, delay)
    with pytest.raises(ValueError):
        detector.characterise(ENV, tmp_path)
