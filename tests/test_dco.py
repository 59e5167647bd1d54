import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from moisa import dco, spice


def test_code_levels_thermometer_and_fine_split():
    levels = dco.code_levels(5, 70, 4)
    assert [levels["coarse%d" % k] for k in range(7)] == [1, 1, 1, 1, 1, 0, 0]
    assert sum(levels["fine_msb%d" % k] for k in range(31)) == 2
    assert sum(levels["fine_lsb%d" % k] for k in range(31)) == 6
    assert levels["fine_lsb5"] == 1 and levels["fine_lsb6"] == 0
    assert sum(levels["prop%d" % k] for k in range(6)) == 4
    assert len(levels) == len(dco.CODE_PORTS) == 131


def test_code_levels_full_scale():
    levels = dco.code_levels(63, 1023, 6)
    assert all(levels.values())
    assert not any(dco.code_levels(0, 0, 0).values())


@pytest.mark.parametrize("point", [(64, 0, 3), (-1, 0, 3), (0, 1024, 3), (0, -1, 3), (0, 0, 7)])
def test_code_levels_rejects_range(point):
    with pytest.raises(ValueError):
        dco.code_levels(*point)


def test_setting_fills_prop_and_rejects_shape():
    assert dco.setting((4, 9)) == (4, 9, dco.PROP_REST)
    with pytest.raises(ValueError):
        dco.setting((4,))


def test_ports_in_order():
    assert dco.PORTS[:5] == ["vdd", "vss", "enable", "vstarve", "coarse0"]
    assert dco.PORTS[66:68] == ["coarse62", "fine_lsb0"]
    assert dco.PORTS[-4:] == ["prop5", "osc_div", "osc_out", "osc_mon"]


def test_code_drive_ties_each_line():
    lines = dco.code_drive(2, 33, 0).splitlines()
    assert len(lines) == 131
    assert "Rcode_coarse1 coarse1 code_high 1k" in lines
    assert "Rcode_coarse2 coarse2 0 1k" in lines
    assert "Rcode_fine_msb0 fine_msb0 code_high 1k" in lines
    assert "Rcode_fine_lsb1 fine_lsb1 0 1k" in lines


def test_code_sequence_shares_one_source_for_the_fine_step():
    text = dco.code_sequence([(5, 0, 3), (5, 1023, 3)], [0.0, 1e-9])
    sources = [line for line in text.splitlines() if line.startswith("V")]
    assert len(sources) == 1
    assert "990p 0" in sources[0] and "1010p {vdd}" in sources[0]
    assert "Rcode_coarse4 coarse4 code_high 1k" in text
    assert "Rcode_fine_lsb30 fine_lsb30 code_step0 1k" in text
    assert "Rcode_prop2 prop2 code_high 1k" in text


def test_code_sequence_needs_a_start_at_zero():
    with pytest.raises(ValueError):
        dco.code_sequence([(5, 0, 3), (5, 1, 3)], [1e-9, 2e-9])


def test_band_overlaps_uses_the_narrower_band():
    assert dco.band_overlaps([(10.0, 9.0), (9.6, 9.2)]) == pytest.approx([150.0])
    assert dco.band_overlaps([(10.0, 9.6), (9.8, 8.8)]) == pytest.approx([50.0])


def test_band_overlaps_gap_is_negative_in_either_position():
    table = [(10.0, 9.0), (9.5, 8.5), (8.0, 7.0)]
    assert dco.band_overlaps(table) == pytest.approx([50.0, -50.0])
    table = [(10.0, 9.0), (8.5, 7.5), (8.0, 7.0)]
    assert dco.band_overlaps(table) == pytest.approx([-50.0, 50.0])


@pytest.mark.parametrize("table", [[(10.0, 9.0)], [(10.0, 10.0), (9.5, 8.5)], [(10.0, 9.0), (9.5, 9.6)]])
def test_band_overlaps_rejects_bad_tables(table):
    with pytest.raises(ValueError):
        dco.band_overlaps(table)


def test_msb_steps_exact_segments():
    steps, ratio, lsb = dco.msb_steps(100.0 + 0.008 * np.arange(30, 35))
    assert steps == pytest.approx([1, 1, 1, 1])
    assert ratio == pytest.approx(1.0)
    assert lsb == pytest.approx(0.008)


def test_msb_steps_short_msb():
    steps, ratio, lsb = dco.msb_steps([0.0, 1.0, 1.5, 2.5, 3.5])
    assert steps == pytest.approx([1.0, 0.5, 1.0, 1.0])
    assert ratio == pytest.approx(31.5 / 32)
    steps, ratio, lsb = dco.msb_steps([0.0, 1.0, 2.5, 3.5, 4.5])
    assert steps == pytest.approx([1.0, 1.5, 1.0, 1.0])
    assert ratio == pytest.approx(32.5 / 32)


@pytest.mark.parametrize("periods", [[1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0, 0.0]])
def test_msb_steps_rejects(periods):
    with pytest.raises(ValueError):
        dco.msb_steps(periods)


def _clock(time, edges, duty):
    """Square wave with 5 ps ramps, rising at each edge, high for duty of the next period."""
    wave = np.zeros_like(time)
    for start, end in zip(edges[:-1], edges[1:]):
        fall = start + duty * (end - start)
        wave += np.clip((time - start) / 5e-12 + 0.5, 0, 1) - np.clip((time - fall) / 5e-12 + 0.5, 0, 1)
    return 0.7 * wave


def _write_run(path, edges, duty, current=-1e-3, vring=0.6, stop=None):
    time = np.arange(0, stop or edges[-1] + 50e-12, 0.5e-12)
    columns = [_clock(time, edges, duty), np.full_like(time, current),
               np.full_like(time, -1e-4), np.full_like(time, vring)]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))
    return time[-1]


def test_analyse_run_two_settings(tmp_path):
    edges = list(20e-12 + 200e-12 * np.arange(6))
    edges += list(edges[-1] + 250e-12 * np.arange(1, 7))
    stop = _write_run(tmp_path / "run.txt", np.array(edges), 0.4)
    settings = [(10, 0, 3), (10, 1023, 3)]
    rows = dco.analyse_run(tmp_path / "run.txt", 0.7, settings, [0.0, 1.1e-9], stop, 3, 1)
    assert [row["f_ghz"] for row in rows] == pytest.approx([5.0, 4.0], rel=1e-6)
    assert [row["period_ps"] for row in rows] == pytest.approx([200.0, 250.0], rel=1e-6)
    assert [row["duty_pct"] for row in rows] == pytest.approx([40.0, 40.0], abs=0.01)
    assert rows[0]["dco_mw"] == pytest.approx(0.7)
    assert rows[0]["load_mw"] == pytest.approx(0.07)
    assert rows[1]["vring"] == pytest.approx(0.6)
    assert rows[1]["fine"] == 1023


def test_analyse_run_too_few_edges(tmp_path):
    edges = 20e-12 + 200e-12 * np.arange(4)
    stop = _write_run(tmp_path / "run.txt", edges, 0.5)
    assert dco.analyse_run(tmp_path / "run.txt", 0.7, [(0, 0, 3)], [0.0], stop, 3, 1) is None


def test_analyse_run_rejects_runt(tmp_path):
    edges = 20e-12 + 200e-12 * np.arange(7)
    time = np.arange(0, edges[-1] + 50e-12, 0.5e-12)
    clock = _clock(time, edges, 0.5)
    runt = (time > edges[4] + 130e-12) & (time < edges[4] + 150e-12)
    clock[runt] = 0.7
    columns = [clock] + [np.full_like(time, -1e-3)] * 3
    np.savetxt(tmp_path / "run.txt", np.column_stack([v for c in columns for v in (time, c)]))
    with pytest.raises(spice.SimulationError, match="runt"):
        dco.analyse_run(tmp_path / "run.txt", 0.7, [(0, 0, 3)], [0.0], time[-1], 3, 1)


def test_analyse_run_rejects_lost_edge(tmp_path):
    edges = 20e-12 + 200e-12 * np.delete(np.arange(8), 5)
    stop = _write_run(tmp_path / "run.txt", edges, 0.3)
    with pytest.raises(spice.SimulationError, match="lost edge"):
        dco.analyse_run(tmp_path / "run.txt", 0.7, [(0, 0, 3)], [0.0], stop, 3, 1)


def test_analyse_run_missing_or_garbled(tmp_path):
    with pytest.raises(OSError):
        dco.analyse_run(tmp_path / "run.txt", 0.7, [(0, 0, 3)], [0.0], 1e-9, 3, 1)
    np.savetxt(tmp_path / "run.txt", np.zeros((10, 6)))
    with pytest.raises(spice.SimulationError, match="columns"):
        dco.analyse_run(tmp_path / "run.txt", 0.7, [(0, 0, 3)], [0.0], 1e-9, 3, 1)


def _settling_edges(period, step, tau, start=20e-9, end=100e-9, before=None):
    """Rising edges of a clock whose period moves by `step` at `start` and then decays
    towards `period` with time constant `tau`."""
    edges, now = [], 0.0
    while now < end:
        edges.append(now)
        if now < start:
            now += before or period
        else:
            now += period + step * np.exp(-(now - start) / tau)
    return np.array(edges)


def test_settling_time_of_an_exponential_tail():
    edges = _settling_edges(200e-12, 1e-12, 5e-9)
    settle, settled = dco.settling(edges, 20e-9, 100e-9)
    # 1 ps decays to 20 fs after tau * ln(50)
    assert settle == pytest.approx(5e-9 * np.log(50), abs=0.3e-9)
    assert settled == pytest.approx(200e-12, abs=0.01e-15)


def test_settling_is_the_same_for_a_fall():
    rise = dco.settling(_settling_edges(200e-12, 1e-12, 5e-9), 20e-9, 100e-9)[0]
    fall = dco.settling(_settling_edges(200e-12, -1e-12, 5e-9), 20e-9, 100e-9)[0]
    assert fall == pytest.approx(rise, abs=0.3e-9)
    slow = dco.settling(_settling_edges(200e-12, 1e-12, 10e-9), 20e-9, 100e-9)[0]
    assert slow == pytest.approx(2 * rise, rel=0.1)


def test_settling_ignores_the_period_before_the_change():
    edges = _settling_edges(200e-12, 0.0, 5e-9, before=250e-12)
    settle, settled = dco.settling(edges, 20e-9, 100e-9)
    # the first fit can end no earlier than its last edge
    assert settle < 0.5 * dco.SETTLE_EDGES * 200e-12 + 250e-12
    assert settled == pytest.approx(200e-12, abs=0.01e-15)


def test_settling_that_never_ends_reports_the_record():
    edges = np.cumsum(200e-12 + 5e-15 * np.arange(500))
    settle, _ = dco.settling(edges, edges[10], edges[-1])
    assert settle == pytest.approx(edges[-1] - edges[10])


@pytest.mark.parametrize("start, end, final", [(20e-9, 25e-9, 10e-9), (20e-9, 100e-9, 0.0),
                                               (99.5e-9, 100e-9, 0.2e-9)])
def test_settling_rejects_short_records(start, end, final):
    edges = _settling_edges(200e-12, 1e-12, 5e-9)
    with pytest.raises(ValueError):
        dco.settling(edges, start, end, final=final)


def test_drift_sign_and_size():
    # the period grows by 1 fs a ns
    edges = _settling_edges(200e-12, 0.0, 1e-9)
    assert dco.drift(edges, 20e-9) == pytest.approx(0.0, abs=1e-18)
    ramp = [0.0]
    while ramp[-1] < 100e-9:
        ramp.append(ramp[-1] + 200e-12 + 1e-6 * ramp[-1])
    ramp = np.array(ramp)
    assert dco.drift(ramp, 20e-9) == pytest.approx(25e-15, rel=0.02)
    assert dco.drift(ramp[::-1].max() - ramp[::-1], 20e-9) < 0


def test_mean_period_needs_two_edges():
    assert dco.mean_period([0.0, 1e-9, 2e-9, 3e-9], 0.5e-9, 3e-9) == pytest.approx(1e-9)
    with pytest.raises(ValueError):
        dco.mean_period([0.0, 1e-9, 2e-9], 1.5e-9, 2.5e-9)


def _fake_step_run(tmp_path, monkeypatch, stop, columns):
    env = {"header": "h.spice", "netlist": "n.spice", "process": "tt", "vdd": 0.7}

    def run(deck, folder, name, outputs):
        assert "wrdata run.txt v(core_clk) v(vstarve) v(xdco.vring)" in deck
        time = np.arange(0, stop, 0.5e-12)
        edges = 20e-12 + 200e-12 * np.arange(int(stop / 200e-12))
        data = [_clock(time, edges, 0.5)] + [np.full_like(time, 0.3)] * (columns - 1)
        np.savetxt(Path(folder) / "run.txt", np.column_stack([v for c in data for v in (time, c)]))

    monkeypatch.setattr(dco.spice, "run", run)
    return dco.step_run(env, tmp_path, [(31, 30), (30, 30)], [0.0, 1e-9], 2e-9, step_ps=1.0)


def test_step_run_returns_edges(tmp_path, monkeypatch):
    edges, time, vstarve, vring = _fake_step_run(tmp_path, monkeypatch, 2.001e-9, 3)
    assert np.diff(edges) == pytest.approx(200e-12, rel=1e-6)
    assert vstarve.size == time.size == vring.size


def test_step_run_rejects_short_or_garbled_runs(tmp_path, monkeypatch):
    with pytest.raises(spice.SimulationError, match="before"):
        _fake_step_run(tmp_path, monkeypatch, 1.5e-9, 3)
    with pytest.raises(spice.SimulationError, match="columns"):
        _fake_step_run(tmp_path, monkeypatch, 2.001e-9, 4)


def test_analyse_run_waits_for_the_settling_time(tmp_path):
    edges = list(20e-12 + 200e-12 * np.arange(6))
    edges += list(edges[-1] + 250e-12 * np.arange(1, 7))
    stop = _write_run(tmp_path / "run.txt", np.array(edges), 0.4)
    settings = [(10, 0, 3), (10, 1023, 3)]
    # setting 0 is measured from 0.42 ns, setting 1 from 1.77 ns, 0.67 ns after its change
    args = (tmp_path / "run.txt", 0.7, settings, [0.0, 1.1e-9], stop, 3, 1)
    assert dco.analyse_run(*args, settle_s=0.4e-9) is not None
    assert dco.analyse_run(*args, settle_s=0.4e-9, lead_s=0.1e-9) is None
    assert dco.analyse_run(*args, settle_s=0.7e-9) is None
    assert dco.analyse_run(*args, settle_s=0.0, lead_s=0.4e-9) is not None


def test_plan_makes_room_for_settling():
    env = {"process": "tt"}
    settings = [(10, 0, 3), (10, 1023, 3)]
    guesses, times, stop = dco._plan(env, settings, 2, 1, 1.0)
    _, slow_times, slow_stop = dco._plan(env, settings, 2, 1, 1.0, settle_s=2e-9, lead_s=3e-9)
    assert slow_times[1] == pytest.approx(3e-9 + 2e-9 + 4 * guesses[0])
    assert slow_stop - slow_times[1] == pytest.approx(2e-9 + 3 * guesses[1])
    assert times[1] == pytest.approx(5 * guesses[0])


def test_bench_settling_figures(monkeypatch):
    from benches import dco as bench

    def step_run(env, folder, settings, times, stop):
        assert settings == [bench.STEP_FROM, bench.STEP_TO] and times == [0.0, bench.STEP_HOLD_S]
        edges, now = [], 0.0
        while now < stop:
            edges.append(now)
            if now < bench.STEP_HOLD_S:
                now += 210e-12 - 0.5e-12 * np.exp(-now / 1e-9)
            else:
                now += 200e-12 + 1e-12 * np.exp(-(now - bench.STEP_HOLD_S) / 2e-9)
        return np.array(edges), None, None, None

    monkeypatch.setattr(bench.dco, "step_run", step_run)
    figures, _ = bench.settling({}, "unused")
    # 0.5 ps falls to 20 fs after ln(25) ns; a 16-edge fit spreads a 1 ns tail a little later
    assert np.log(25) < figures["settle_startup_ns"] < np.log(25) + 0.8
    assert 2 * np.log(50) < figures["settle_band_step_ns"] < 2 * np.log(50) + 0.8
    # the tail of 1 ps * exp(-2.5) at 5 ns, averaged over 4 to 6 ns, is gone by 30 ns
    assert figures["drift_5_30ns_fs"] == pytest.approx(-1e3 * np.exp(-2.5) * np.sinh(0.5) / 0.5, abs=2)


def test_band_runs_cover_every_band_at_both_fine_ends():
    from benches import dco as bench

    runs = bench.band_runs()
    measured = sorted(point for settings in runs for point in settings)
    assert measured == sorted((band, fine) for band in bench.BANDS for fine in (0, dco.FINE_MAX))
    assert runs[0][0] == (56, 0) and runs[-1][-1] == (7, dco.FINE_MAX)
    assert all(len(settings) == 2 * bench.BAND_GROUP for settings in runs)


def test_folded_runs_fold_for_one_run_and_measure_another(monkeypatch):
    from benches import dco as bench

    calls = []

    class Folded:
        def run(self, env, folder, name, settings, run):
            calls.append((name, settings))
            return run(dict(env, netlist="folded.spice"))

    monkeypatch.setattr(bench.dco, "run_settings",
                        lambda env, folder, settings, **options: (env["netlist"], folder, settings, options))
    result = bench.folded_runs({"netlist": "cells.spice"}, "msb31", [(30, 30), (30, 31)], [(30, 31)],
                               Folded(), periods=4, lead_s=1e-9)
    assert calls == [("run", [(30, 30), (30, 31)])]
    assert result == ("folded.spice", "msb31", [(30, 31)], {"periods": 4, "lead_s": 1e-9})


def test_bench_cost_counts_the_simulations_and_the_minutes():
    from benches import dco as bench

    before = bench.cost(time.monotonic())["cpu_s"]
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
                    "while time.process_time() < end: pass"], check=True)
    after = bench.cost(time.monotonic() - 90.0)
    assert 0.25 < after["cpu_s"] - before < 2.0
    assert after["wall_min"] == pytest.approx(1.5, abs=0.05)


def test_start_conditions_take_the_tap_starts():
    text = dco.start_conditions(vdd=0.7, tap_starts=[0.03, 0.651, 0.032])
    assert "v(xdco.ring1)=0.7 v(xdco.xtap1.sense)=0.651" in text
    assert "v(xdco.ring2)=0 v(xdco.xtap2.sense)=0.032" in text
    with pytest.raises(ValueError):
        dco.start_conditions(vdd=0.7, tap_starts=[0.03, 0.65])


def test_plan_takes_a_speed_for_each_setting():
    env = {"process": "tt"}
    settings = [(0, 0, 3), (63, 1023, 3)]
    guesses, _, _ = dco._plan(env, settings, 1, 1, 1.0)
    slower, _, _ = dco._plan(env, settings, 1, 1, 1.0, speed=lambda item: 0.5 if item[0] else 0.95)
    assert slower[0] == pytest.approx(guesses[0]) and slower[1] == pytest.approx(1.9 * guesses[1])


def test_run_deck_without_counters_loads_the_taps_with_inverters():
    env = {"header": "h.spice", "netlist": "n.spice", "vdd": 0.7}
    settings = [(5, 0, 3), (5, 1023, 3)]
    full = dco.run_deck(env, settings, [0.0, 1e-9], 2e-9, 2.0)
    light = dco.run_deck(env, settings, [0.0, 1e-9], 2e-9, 2.0, counters=False)
    assert "Xdiv " in full and "Xpre " in full
    assert "Xdiv " not in light and "Xpre " not in light
    assert "Nosc_div_n div osc_div 0 0 nmos_rvt l=20n nfin=4" in light


def test_bench_plans_slower_low_bands():
    from benches import dco as bench

    speed = bench.planning_speed({"process": "tt"})
    assert speed((0, 0)) == pytest.approx(dco.SPEED["tt"])
    assert speed((63, 0)) == pytest.approx(dco.SPEED["tt"] * (1 - 63 * bench.SPEED_PER_BAND))
