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


def _hysteretic(errors, after_up, after_dn, memory=1):
    """Signs of a detector that trips at after_up when its last sign was up, else at after_dn."""
    signs = []
    for error in errors:
        memory = 1 if error > (after_up if memory > 0 else after_dn) else -1
        signs.append(memory)
    return np.array(signs)


def _pairs(probes):
    """(condition, probe) errors: each probe led by a compare 1 ps beyond it on its own side,
    above it for a probe after an up."""
    return np.array([error for probe, up in probes for error in (probe + (1e-12 if up else -1e-12), probe)])


# falling probes first, then rising ones, as the probe run places them
PROBES = [(2.0e-12, True), (1.7e-12, True), (1.85e-12, True), (1.775e-12, True), (1.7625e-12, True),
          (1.7581e-12, True), (1.7605e-12, True), (1.88e-12, False), (1.98e-12, False), (1.886e-12, False),
          (1.89e-12, False), (1.8875e-12, False)]


def test_probe_trips_reads_both_brackets():
    errors = _pairs(PROBES)
    signs = _hysteretic(errors, 1.7600e-12, 1.8870e-12)
    (after_up, (up_low, up_high)), (after_dn, (dn_low, dn_high)) = detector.probe_trips(errors, signs)
    assert (up_low, up_high) == pytest.approx((1.7581e-12, 1.7605e-12), abs=1e-18)
    assert (dn_low, dn_high) == pytest.approx((1.886e-12, 1.8875e-12), abs=1e-18)
    assert after_up == pytest.approx(1.7593e-12, abs=1e-18)
    assert after_dn == pytest.approx(1.88675e-12, abs=1e-18)


def test_probe_trips_take_the_pairs_in_any_order():
    results = []
    for probes in (PROBES, PROBES[::-1], PROBES[1::2] + PROBES[0::2]):
        errors = _pairs(probes)
        results.append([np.array([trip, *bracket]) for trip, bracket in
                        detector.probe_trips(errors, _hysteretic(errors, 1.76e-12, 1.887e-12))])
    for result in results[1:]:
        assert result[0] == pytest.approx(results[0][0]) and result[1] == pytest.approx(results[0][1])


def test_probe_trips_leave_out_a_pair_whose_condition_came_out_the_other_way():
    errors = _pairs(PROBES)
    signs = _hysteretic(errors, 1.76e-12, 1.887e-12)
    # the condition ahead of 1.7581 ps reads dn, so that probe says nothing of the trip after an up
    signs[10] = -1
    (after_up, (up_low, up_high)), _ = detector.probe_trips(errors, signs)
    assert (up_low, up_high) == pytest.approx((1.7e-12, 1.7605e-12), abs=1e-18)
    assert after_up == pytest.approx(1.73025e-12, abs=1e-18)


def test_probe_trips_catch_a_swapped_sign():
    errors = _pairs(PROBES)
    signs = _hysteretic(errors, 1.76e-12, 1.887e-12)
    with pytest.raises(ValueError):
        detector.probe_trips(errors, -signs)


@pytest.mark.parametrize("change", ["unclear", "nan", "short", "odd", "one_sided", "contradiction"])
def test_probe_trips_refuse_a_garbled_run(change):
    errors = _pairs(PROBES)
    signs = _hysteretic(errors, 1.76e-12, 1.887e-12)
    if change == "unclear":
        signs[5] = 0
    elif change == "nan":
        errors[7] = np.nan
    elif change == "short":
        signs = signs[:-1]
    elif change == "odd":
        errors, signs = errors[:-1], signs[:-1]
    elif change == "one_sided":
        # every probe after an up holds, so the trip after an up is never bracketed
        errors = _pairs([(2.0e-12, True), (1.9e-12, True), (1.7e-12, False), (2.0e-12, False)])
        signs = _hysteretic(errors, 1.76e-12, 1.887e-12)
        signs[3] = 1
    else:
        # a probe after an up that turned above one that held
        errors = _pairs([(1.8e-12, True), (1.9e-12, True), (1.7e-12, False), (2.0e-12, False)])
        signs = np.array([1, 1, 1, -1, -1, -1, -1, 1])
    with pytest.raises(ValueError):
        detector.probe_trips(errors, signs)


def _probe_file(path, refs, divs, signs, stop, vdd=0.7, flip_before_next=False, late_balance=None,
                turn_at=None):
    """wrdata of a probe run: edges 20 ps wide, the sign set 2 ns after each compare."""
    t = np.arange(0.0, stop, 0.5e-12)

    def pulses(rises):
        wave = np.zeros_like(t)
        for rise in rises:
            wave += np.clip((t - rise + 10e-12) / 20e-12, 0, 1) - np.clip((t - rise - 1.99e-9) / 20e-12, 0, 1)
        return vdd * wave

    up, dn = np.zeros_like(t), np.full_like(t, vdd)
    for k, (rise, sign) in enumerate(zip(refs[1:], signs)):
        later = t >= rise + 2.03e-9
        up[later], dn[later] = (vdd, 0.0) if sign > 0 else (0.0, vdd)
    if late_balance is not None:
        late = t >= refs[-1] + 3.5e-9
        up[late], dn[late] = vdd * (0.5 + late_balance / 2), vdd * (0.5 - late_balance / 2)
    if turn_at is not None:
        late = t >= divs[-1] + turn_at
        up[late], dn[late] = vdd, 0.0
    if flip_before_next:
        late = t >= refs[2] - 0.05e-9
        up[late], dn[late] = dn[late].copy(), up[late].copy()
    ref_src = pulses(np.array(refs) - 12e-12)
    columns = [pulses(refs), pulses(divs), up, dn, ref_src]
    np.savetxt(path, np.column_stack([value for column in columns for value in (t, column)]))


def test_read_probes_gives_errors_and_signs_after_the_release(tmp_path):
    refs = [1e-9, 5.1e-9, 9.1e-9, 13.1e-9]
    errors = np.array([3e-12, 1.77e-12, 1.75e-12])
    divs = [0.2e-9] + list(np.array(refs[1:]) + errors)
    _probe_file(tmp_path / "probes", refs, divs, [1, 1, -1], 17.2e-9)
    run = detector.read_probes(tmp_path / "probes", 0.7)
    assert run["errors"] == pytest.approx(errors, abs=1e-16)
    assert list(run["signs"]) == [1, 1, -1]
    assert run["sources"] == pytest.approx(np.array(refs[1:]) - 12e-12, abs=1e-16)
    assert run["paired"][:, 0] == pytest.approx(refs[1:], abs=1e-16)


def test_read_probes_takes_a_late_sign_by_its_side(tmp_path):
    # the last probe resolves late: at 3.9 ns dn still leads up by 0.52 of the supply
    refs = [1e-9, 5.1e-9, 9.1e-9, 13.1e-9]
    divs = [0.2e-9] + [ref + 2e-12 for ref in refs[1:]]
    _probe_file(tmp_path / "late", refs, divs, [1, 1, -1], 17.2e-9, late_balance=-0.52)
    assert list(detector.read_probes(tmp_path / "late", 0.7)["signs"]) == [1, 1, -1]
    _probe_file(tmp_path / "even", refs, divs, [1, 1, -1], 17.2e-9, late_balance=-0.05)
    assert list(detector.read_probes(tmp_path / "even", 0.7)["signs"]) == [1, 1, 0]


def test_read_probes_read_the_sign_where_the_control_reads_it(tmp_path):
    # the last probe stands dn at 3.9 ns and turns up 10 ps later, before the control's pause
    refs = [1e-9, 5.1e-9, 9.1e-9, 13.1e-9]
    divs = [0.2e-9] + [ref + 2e-12 for ref in refs[1:]]
    _probe_file(tmp_path / "turned", refs, divs, [1, 1, -1], 17.2e-9, turn_at=3.91e-9)
    assert list(detector.read_probes(tmp_path / "turned", 0.7)["signs"]) == [1, 1, 1]
    _probe_file(tmp_path / "held", refs, divs, [1, 1, -1], 17.2e-9, turn_at=3.95e-9)
    assert list(detector.read_probes(tmp_path / "held", 0.7)["signs"]) == [1, 1, -1]


def test_read_probes_fails_a_sign_it_cannot_hold_or_read(tmp_path):
    refs = [1e-9, 5.1e-9, 9.1e-9, 13.1e-9]
    divs = [0.2e-9] + [ref + 2e-12 for ref in refs[1:]]
    _probe_file(tmp_path / "moved", refs, divs, [1, 1, -1], 17.2e-9, flip_before_next=True)
    with pytest.raises(detector.spice.SimulationError, match="changed"):
        detector.read_probes(tmp_path / "moved", 0.7)
    _probe_file(tmp_path / "short", refs, divs, [1, 1, -1], 16.5e-9)
    with pytest.raises(detector.spice.SimulationError, match="no sign"):
        detector.read_probes(tmp_path / "short", 0.7)


def test_probe_plan_windows_hold_every_error_in_range():
    first, delay = 5.11e-9, 12.6e-12
    divided, earliest, windows = detector.probe_plan(first, delay, 4)
    assert divided == pytest.approx(first + 4e-9 * np.arange(4))
    low, high = detector.ERROR_RANGE
    for k, (start, end) in enumerate(windows):
        for error in (low, high, 0.0):
            edges = [divided[k] - error, divided[k]]
            assert not detector.loop.outside_windows(edges, [(start, end)]).size
        assert earliest[k] + delay + detector.loop.REF_EDGE / 2 < divided[k] - high


def test_probe_control_moves_the_corners_of_the_next_pair():
    first, delay = 5.11e-9, 12.6e-12
    divided, earliest, _ = detector.probe_plan(first, delay, 6)
    reference, control = detector.probe_control(ENV, first, delay, 6)
    corners = np.array(reference.split("pwl(")[1].split(")")[0].replace("p", "").split(),
                       dtype=float).reshape(-1, 2)
    rising = corners[1:][np.diff(corners[:, 1]) > 0]
    centres = rising[1:, 0] * 1e-12 - detector.loop.REF_EDGE / 2
    guesses = np.array([detector.TRIP_GUESS + detector.CONDITION_S, detector.TRIP_GUESS] * 3)
    assert centres == pytest.approx(divided - guesses - delay, abs=1e-16)
    # every moved corner sits in the vector that the run hands to the source
    initial = {int(line.split("[")[1].split("]")[0]): float(line.split("= ")[1])
               for line in control if line.startswith("let corners[") and "rise" not in line}
    moved = [int(line.split("[")[1].split("]")[0]) for line in control if line.startswith("let corners[") and "rise" in line]
    assert len(moved) == 16
    for edge, index in enumerate(moved[::4]):
        assert initial[index] == pytest.approx(divided[edge + 2] - guesses[edge + 2] - delay
                                               - detector.loop.REF_EDGE / 2, abs=1e-16)
        # a fixed corner at the low level ahead of it, at the earliest start of the edge
        assert initial[index - 2] == pytest.approx(earliest[edge + 2] - 1e-12, abs=1e-16)
        assert initial[index - 1] == initial[index + 1] == 0
    assert control.count("alter @vref[pwl] = corners") == 2
    assert [line for line in control if line in ("run", "resume")] == ["run", "resume", "resume"]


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


def _fake_probe_run(monkeypatch, after_up, after_dn, gap, first, delay):
    """Base and probe runs of a hysteretic detector whose probes bracket each trip by gap."""
    decks = {}

    def trip_deck(env, rises, stop, output, windows=(), step=detector.WINDOW_STEP, n=24, reference=None,
                  control=None):
        decks[output] = (list(windows), step, reference is not None)
        return output

    def run(deck, folder, name, outputs=(), **options):
        decks[name] = decks[name] + (options.get("resumed", False),)
        return ""

    def read_sweep(path, vdd):
        return {"div_edges": np.array([0.1e-9, first]), "ref_edges": np.array([1e-9, 5e-9]) + delay,
                "source_edges": np.array([1e-9, 5e-9])}

    def read_probes(path, vdd):
        windows, step, _, _ = decks["probes"]
        errors = _pairs([(after_up + gap / 2, True), (after_up - gap / 2, True), (after_dn - gap / 2, False),
                         (after_dn + gap / 2, False)])
        signs = _hysteretic(errors, after_up, after_dn)
        divided = first + loop.REF_PERIOD * np.arange(errors.size)
        references = divided - errors
        fine = [np.arange(start, end, step / 2) for start, end in windows[:errors.size]]
        t = np.unique(np.concatenate([np.arange(0.0, divided[-1] + 3.1e-9, 2e-12)] + fine))
        # measured errors land 3 fs off where they were programmed
        return {"t": t, "errors": errors, "signs": signs, "sources": references - delay + 3e-15,
                "paired": np.column_stack([references, divided])}

    monkeypatch.setattr(detector, "trip_deck", trip_deck)
    monkeypatch.setattr(detector.spice, "run", run)
    monkeypatch.setattr(detector, "read_sweep", read_sweep)
    monkeypatch.setattr(detector, "read_probes", read_probes)
    return decks


@pytest.mark.parametrize("after_up, after_dn", [(1.76e-12, 1.887e-12), (3.25e-12, 3.35e-12), (-0.4e-12, 0.1e-12)])
def test_characterise_reads_the_probe_run(monkeypatch, tmp_path, after_up, after_dn):
    first, delay = detector.RELEASE + loop.REF_PERIOD + 110e-12, 12.6e-12
    decks = _fake_probe_run(monkeypatch, after_up, after_dn, 4e-15, first, delay)
    result = detector.characterise(ENV, tmp_path)
    assert result.after_up == pytest.approx(after_up, abs=1e-18)
    assert result.after_dn == pytest.approx(after_dn, abs=1e-18)
    assert result.offset == pytest.approx(0.5 * (after_up + after_dn), abs=1e-18)
    assert result.hysteresis == pytest.approx(after_dn - after_up, abs=1e-18)
    assert result.resolution == pytest.approx(4e-15, rel=1e-6) and result.step == pytest.approx(4e-15, rel=1e-3)
    assert result.scatter < 1e-18
    assert 0 < result.window_step <= detector.WINDOW_STEP
    assert decks["probes"][1] == detector.WINDOW_STEP and decks["probes"][2:] == (True, True)
    assert decks["base"][0] == [] and not decks["base"][2]


def test_characterise_takes_a_halved_step_through(monkeypatch, tmp_path):
    first, delay = detector.RELEASE + loop.REF_PERIOD + 110e-12, 12.6e-12
    decks = _fake_probe_run(monkeypatch, 1.76e-12, 1.887e-12, 4e-15, first, delay)
    result = detector.characterise(ENV, tmp_path, step=0.25e-12)
    assert decks["probes"][1] == 0.25e-12 and result.window_step <= 0.25e-12


def test_characterise_fails_a_coarse_bracket(monkeypatch, tmp_path):
    first, delay = detector.RELEASE + loop.REF_PERIOD + 110e-12, 12.6e-12
    _fake_probe_run(monkeypatch, 1.76e-12, 1.887e-12, 30e-15, first, delay)
    with pytest.raises(detector.spice.SimulationError, match="bracketed"):
        detector.characterise(ENV, tmp_path)
