import threading
import time
from pathlib import Path

import numpy as np
import pytest

from moisa import bands, dco, fold, gate, restart, ring, spice

PERIOD = 160e-12


def write_wrdata(path, time, columns):
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)
    return path


# impulse sensitivity

def ring_waves(time, phase_of_time):
    """Three sine ring nodes, ring1 2/3 and ring2 1/3 of a period behind ring0."""
    phase = phase_of_time(time)
    return [0.3 + 0.3 * np.sin(phase - 2 * np.pi * lag) for lag in (0.0, 2 / 3, 1 / 3)]


def kicked_runs(folder, ring_steps, supply_steps, charge=1e-15):
    """Reference and kicked files in which each kick advances the phase by a known step."""
    centres, _, stop = ring.kick_plan(PERIOD)
    time = np.arange(0, stop + PERIOD, 0.5e-12)
    steps = np.concatenate([ring_steps, supply_steps])

    def plain(t):
        return 2 * np.pi * t / PERIOD + 0.3

    def kicked(t):
        jumps = np.zeros_like(t)
        for centre, step in zip(centres, steps):
            jumps += step * np.clip((t - centre) / 2e-12 + 0.5, 0, 1)
        return plain(t) + jumps

    supply = np.full_like(time, 0.55)
    reference = write_wrdata(Path(folder) / "reference.txt", time, ring_waves(time, plain) + [supply])
    waves = ring_waves(time, kicked)
    # the kicked node jumps by charge over 0.25 pF at the end of each ring0 kick
    waves[0] = waves[0] + charge / 0.25e-12 * sum(
        ((time >= c - 2e-12) & (time <= c + 2e-12)) * np.clip((time - c + 2e-12) / 4e-12, 0, 1)
        for c in centres[:ring.RING_KICKS])
    kicked_path = write_wrdata(Path(folder) / "kicked.txt", time, waves + [supply])
    return reference, kicked_path, charge


def test_isf_recovers_known_phase_steps(tmp_path):
    phases = 2 * np.pi * np.arange(ring.RING_KICKS) / ring.RING_KICKS
    kicks = 0.03 * np.sin(phases) + 0.01
    supply = np.full(ring.SUPPLY_KICKS, -0.02)
    reference, kicked, charge = kicked_runs(tmp_path, kicks, supply)
    isf = ring.analyse_isf(reference, kicked, PERIOD, charge)

    assert isf["period_s"] == pytest.approx(PERIOD, rel=1e-4)
    assert isf["ring_sensitivity"] * charge == pytest.approx(kicks, abs=2e-4)
    assert isf["supply_sensitivity"] * charge == pytest.approx(supply, abs=2e-4)
    assert isf["lags"] == pytest.approx([2 / 3, 1 / 3], abs=1e-3)
    # ring0 rises through mid swing 0.3 rad before each slot starts, and the kicks walk once
    # through the cycle from there
    expected = 2 * np.pi * np.arange(ring.RING_KICKS) / ring.RING_KICKS + 0.3
    assert np.angle(np.exp(1j * (isf["ring_phase"] - expected))) == pytest.approx(0, abs=0.01)
    assert isf["capacitance_f"] == pytest.approx(0.25e-12, rel=0.02)


def test_isf_rejects_a_short_or_mismatched_run(tmp_path):
    reference, kicked, charge = kicked_runs(tmp_path, np.zeros(ring.RING_KICKS), np.zeros(ring.SUPPLY_KICKS))
    data = np.loadtxt(kicked)
    np.savetxt(kicked, data[: len(data) // 2])
    with pytest.raises(spice.SimulationError):
        ring.analyse_isf(reference, kicked, PERIOD, charge)
    with pytest.raises(ValueError):
        ring.edge_shift([1e-9, 2e-9, 3e-9], [1e-9, 3e-9], PERIOD)
    with pytest.raises(ValueError):
        ring.edge_shift([1e-9], [], PERIOD)


def test_edge_shift_pairs_nearest_and_forgives_the_last():
    reference = np.array([1.0, 1.5, 2.0, 2.5]) * PERIOD
    kicked = np.array([0.98, 1.47, 1.97]) * PERIOD
    edges, shift = ring.edge_shift(reference, kicked, PERIOD)
    assert edges == pytest.approx(reference[:3])
    assert shift == pytest.approx(np.array([-0.02, -0.03, -0.03]) * PERIOD)


def test_kick_plan_spaces_every_kick():
    times, nodes, stop = ring.kick_plan(PERIOD)
    assert nodes.count("ring0") == ring.RING_KICKS and nodes.count("vring") == ring.SUPPLY_KICKS
    assert np.diff(times).min() >= ring.KICK_SPACING * PERIOD * 0.999
    assert times[0] == pytest.approx(ring.KICK_SETTLE * PERIOD)
    assert stop - times[-1] >= ring.KICK_SPACING * PERIOD


def test_phase_steps_sign_and_drift():
    centres = np.array([1e-9, 2e-9])
    edges = np.arange(0.4e-9, 3e-9, PERIOD / 6)
    # a kick that makes the edges 1 ps later is a phase lag, on a drift of 2 fs a period
    shifts = 2e-15 * (edges / PERIOD) + 1e-12 * (edges > centres[0]) - 0.5e-12 * (edges > centres[1])
    steps, drift = ring.phase_steps(edges, shifts, centres, PERIOD, recovery=0.1)
    assert steps == pytest.approx([-2 * np.pi * 1e-12 / PERIOD, 2 * np.pi * 0.5e-12 / PERIOD], rel=1e-6)
    assert drift == pytest.approx(2e-15, rel=1e-6)


def test_kick_phases_follow_the_last_rise():
    rises = np.arange(5) * PERIOD
    phases = ring.kick_phases(rises, [PERIOD * 1.25, PERIOD * 3.5], PERIOD)
    assert phases == pytest.approx([np.pi / 2, np.pi])
    with pytest.raises(ValueError):
        ring.kick_phases(rises, [-1e-12], PERIOD)


def test_periodic_interpolation_wraps():
    assert ring.periodic([0.0, np.pi], [1.0, 3.0], [np.pi / 2, 3 * np.pi / 2, 2 * np.pi]) == pytest.approx([2, 2, 1])


# device noise

RAW = """Title: * probe
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.xdco.nrn0\tvoltage-density
\t2\tonoise_n.xdco.nrn0_1overf\tvoltage-density
\t3\tonoise_n.xdco.nrn0_id\tvoltage-density
\t4\tonoise_n.xdco.nrn0_id\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e5
\t5.0e-11
\t4.0e-11
\t0
\t3.0e-11
\t5.0e-11
 1\t1.0e10
\t3.0e-11
\t1.0e-16
\t0
\t3.0e-11
\t3.0e-11
"""


def test_read_raw_and_device_noise(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = ring.read_raw(path)
    assert "onoise_n.xdco.nrn0_id" not in vectors
    assert vectors["frequency"] == pytest.approx([1e5, 1e10])
    frequency, devices = ring.device_noise(vectors)
    total, flicker = devices["n.xdco.nrn0"]
    assert total == pytest.approx([5e-11, 3e-11]) and flicker == pytest.approx([4e-11, 1e-16])
    assert list(devices) == ["n.xdco.nrn0"]


@pytest.mark.parametrize("cut", ["Values:", "\t3.0e-11\n\t3.0e-11\n"])
def test_read_raw_rejects_garbled(tmp_path, cut):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace(cut, ""))
    with pytest.raises(ValueError):
        ring.read_raw(path)


NETLIST = """* cells
.subckt unit vdd vss code ring
Ncap plate ring plate vdd pmos_rvt l=20n nfin=4 $ a comment
Ntie plate code vss vss nmos_rvt l=20n nfin=1
.ends unit
.subckt dco vdd vss vstarve ring0
Nhead vring vstarve vdd vdd pmos_rvt l=40n nfin=4
Nrp0 ring1 ring0 vring vdd pmos_rvt l=20n nfin=4
+ m=2
Xu3 vdd vss code3 ring1 unit
Rtie_code4 code4 code3 1
.ends dco
.subckt bias vdd vss enable bypass vstarve
Rf dio vstarve 30k
.ends bias
.subckt other a b
Nx a b a a nmos_rvt l=20n nfin=1
.ends other
"""


def test_walk_reaches_every_level_and_names_nets_as_in_the_top_cell():
    terminals = ring.device_terminals(NETLIST, skip=("rtie_",))
    assert terminals == {"n.xdco.nhead": ("vring", "vdd", "dco"), "n.xdco.nrp0": ("ring1", "vring", "dco"),
                         "n.xdco.xu3.ncap": ("xu3.plate", "xu3.plate", "unit"),
                         "n.xdco.xu3.ntie": ("xu3.plate", "vss", "unit"),
                         "r.xbias.rf": ("dio", "vstarve", "bias")}
    assert "r.xdco.rtie_code4" in ring.device_terminals(NETLIST)
    with pytest.raises(ValueError):
        ring.device_terminals(NETLIST.replace(".subckt unit", ".subckt unitx"))
    with pytest.raises(ValueError):
        ring.device_terminals(NETLIST.replace("Xu3 vdd vss code3", "Xu3 vdd code3"))


def test_walk_counts_every_device_of_the_oscillator():
    text = (spice.ROOT / "spice" / "dco.sp").read_text() + (spice.ROOT / "spice" / "bias.sp").read_text()
    terminals = ring.device_terminals(text)
    assert fold.device_count(text, "dco") + fold.device_count(text, "bias") == sum(
        1 for name in terminals if name[0] == "n")
    assert terminals["n.xdco.xcoarse7.ntie"][2] == "dco_coarse"
    assert terminals["n.xdco.xmsb2.ncap"][:2] == ("xmsb2.plate", "xmsb2.plate")
    folded, _, _ = fold.folded_dco(text, [(17, 435, 3)])
    walked = ring.device_terminals(fold.without_subckt(text, "dco") + folded, skip=("rtie_",))
    assert not any(".rtie_" in name for name in walked)
    assert any(name.startswith("n.xdco.xfold") for name in walked)


def test_unwalked_devices_of_the_oscillator_are_named():
    noise = (np.ones(6), np.zeros(6))
    point = {"ring0": (np.ones(6), {"n.xdco.nrn0": noise, "n.xdco.xnew.nx": noise, "r.xdco.rtie_code4": noise,
                                    "nosc_out_n": noise, "r.xbias.rf": noise})}
    terminals = {"n.xdco.nrn0": ("ring1", "vss"), "r.xbias.rf": ("dio", "vstarve")}
    assert ring.unwalked([point], terminals, skip=("rtie_",)) == ["n.xdco.xnew.nx"]


def test_injection_sign_follows_the_channel():
    terminals = ring.device_terminals(NETLIST)
    assert ring.injection_sign(terminals, "n.xdco.nrp0", "ring1") == -1
    assert ring.injection_sign(terminals, "n.xdco.nrp0", "vring") == 1
    assert ring.injection_sign(terminals, "n.xdco.nhead", "vring") == -1
    assert ring.injection_sign(terminals, "r.xbias.rf", "vring") == 1


CARRIER = 6e9


def flat_isf(sensitivity, supply, ring_slope=0.0):
    phases = 2 * np.pi * np.arange(24) / 24
    return {"ring_phase": phases, "ring_sensitivity": sensitivity + ring_slope * np.sin(phases),
            "supply_phase": phases, "supply_sensitivity": np.full(24, supply), "lags": [2 / 3, 1 / 3],
            "period_s": 1 / CARRIER}


FREQUENCY = np.array([1e5, 1e6, 1e7, 1e8, 1e9, 1e10])


def bias_points_with(devices, count=12):
    """Every bias point with the same per-node noise: devices[node] = {device: (total, flicker)}."""
    point = {node: (FREQUENCY, devices.get(node, {})) for node in ring.HELD_NODES}
    return 2 * np.pi * np.arange(count) / count, [point] * count


def one_over_f(at_1e5):
    return at_1e5 / np.sqrt(FREQUENCY / 1e5)


def test_white_noise_gives_the_isf_equation():
    # 1e12 rad/C on ring0 and 1e-11 A/sqrt(Hz) white: S_phi(1 MHz) = 1e2 / (2 pi 1e6)^2
    isf = flat_isf(1e12, 0.0)
    white = np.full(FREQUENCY.size, 1e-11)
    flicker = one_over_f(1e-12)
    total = np.sqrt(white ** 2 + flicker ** 2)
    phases, points = bias_points_with({"ring0": {"n.xdco.nrn2": (total, flicker)}})
    terminals = {"n.xdco.nrn2": ("ring0", "vss")}
    frequency, white_rates, flicker_rates = ring.phase_rates(isf, phases, points, terminals)
    assert white_rates["n.xdco.nrn2"] == pytest.approx(1e2, rel=1e-6)
    result = ring.phase_noise(frequency, white_rates, flicker_rates, 6e9)
    assert result["white_dbc"] == pytest.approx(10 * np.log10(1e2 / (2 * np.pi * 1e6) ** 2 / 2), abs=1e-6)
    # flicker power 1 at 100 kHz falling as 1/f meets the white 100 at 1 kHz, and adds 0.1 at 1 MHz
    assert result["flicker_slope"] == pytest.approx(1.0, rel=1e-6)
    assert result["flicker_corner_hz"] == pytest.approx(1e3, rel=1e-6)
    assert result["total_dbc"] - result["white_dbc"] == pytest.approx(10 * np.log10(1.001), abs=1e-6)
    # twice the sensitivity is four times the power, 6 dB
    double = ring.phase_rates(flat_isf(2e12, 0.0), phases, points, terminals)
    assert ring.phase_noise(double[0], double[1], double[2], 6e9)["white_dbc"] == pytest.approx(
        result["white_dbc"] + 6.0206, abs=1e-3)
    # the same timing noise on a 3 GHz carrier reads 6 dB lower there, so 6 dB higher at 6 GHz
    assert ring.phase_noise(frequency, white_rates, flicker_rates, 3e9)["white_dbc"] == pytest.approx(
        result["white_dbc"] + 6.0206, abs=1e-3)


def test_current_through_two_held_nodes_cancels_when_they_match():
    # one device between ring0 (drain) and vring (source) with equal sensitivities injects
    # as much charge into one as it takes from the other
    flicker = one_over_f(1e-12)
    total = np.sqrt(1e-22 + flicker ** 2)
    devices = {"n.xdco.nrp2": (total, flicker)}
    phases, points = bias_points_with({"ring0": devices, "vring": devices})
    terminals = {"n.xdco.nrp2": ("ring0", "vring")}
    _, white, slow = ring.phase_rates(flat_isf(1e12, 1e12), phases, points, terminals)
    assert white["n.xdco.nrp2"] == pytest.approx(0, abs=1e-12)
    _, white, slow = ring.phase_rates(flat_isf(1e12, -1e12), phases, points, terminals)
    assert white["n.xdco.nrp2"] == pytest.approx(4e2, rel=1e-6)


def test_noise_converts_by_where_it_reaches_the_ring():
    # on an ISF of zero mean, noise that is gone at the carrier (the bias behind its filter)
    # converts to nothing, noise that is white to the carrier (a ring transistor) through the
    # ISF's rms, and noise that a capacitance lets in at the carrier alone (a bank unit's tie)
    # through its variance, which here is its rms too
    quiet = np.array([1e-13, 1e-14, 1e-15, 1e-16, 1e-17, 1e-18])
    filtered = (np.array([1e-11, 1e-11, 1e-12, 1e-13, 1e-14, 1e-15]), quiet)
    white = (np.full(FREQUENCY.size, 1e-11), quiet)
    coupled = (1e-11 * np.minimum(FREQUENCY / 1e9, 1.0), quiet * 1e-6)
    devices = {"r.xbias.rf": filtered, "n.xdco.nrn2": white, "n.xdco.xfold3.ntie": coupled}
    terminals = {"n.xdco.nrn2": ("ring0", "vss"), "r.xbias.rf": ("dio", "vstarve"),
                 "n.xdco.xfold3.ntie": ("xfold3.plate", "vss")}
    phases, points = bias_points_with({"ring0": devices})
    _, rates, slow = ring.phase_rates(flat_isf(0.0, 0.0, ring_slope=1e12), phases, points, terminals)
    assert rates["r.xbias.rf"] == pytest.approx(0, abs=1e-5)
    assert slow["r.xbias.rf"][0] == pytest.approx(0, abs=1e-9)
    assert rates["n.xdco.nrn2"] == pytest.approx(0.5 * 1e2, rel=1e-3)
    assert rates["n.xdco.xfold3.ntie"] == pytest.approx(0.5 * 1e2, rel=1e-3)
    # on a flat ISF the bias and the ring transistor convert alike, and the tie not at all
    _, rates, _ = ring.phase_rates(flat_isf(1e12, 0.0), phases, points, terminals)
    assert rates["r.xbias.rf"] == pytest.approx(rates["n.xdco.nrn2"], rel=1e-9)
    assert rates["n.xdco.xfold3.ntie"] == pytest.approx(0, abs=1e-3)


def test_devices_outside_the_walk_are_left_out():
    huge = (np.full(FREQUENCY.size, 1e-5), np.zeros(FREQUENCY.size))
    device = (np.full(FREQUENCY.size, 1e-11), np.full(FREQUENCY.size, 1e-12))
    phases, points = bias_points_with({"ring1": {"nosc_out_n": huge, "n.xdco.nrn0": device}})
    _, white, _ = ring.phase_rates(flat_isf(1e12, 0.0), phases, points, {"n.xdco.nrn0": ("ring1", "vss")})
    assert list(white) == ["n.xdco.nrn0"]


def test_phase_rates_reject_missing_nodes_and_a_short_sweep():
    phases, points = bias_points_with({"ring0": {}})
    broken = [dict(point) for point in points]
    del broken[3]["vring"]
    with pytest.raises(ValueError):
        ring.phase_rates(flat_isf(1e12, 0.0), phases, broken, {})
    with pytest.raises(ValueError):
        ring.phase_rates(flat_isf(1e12, 0.0), phases[:-1], points, {})
    short = [{node: (FREQUENCY[:3], {}) for node in ring.HELD_NODES}] * len(phases)
    with pytest.raises(ValueError):
        ring.phase_rates(flat_isf(1e12, 0.0), phases, short, {})


def test_device_groups():
    terminals = {"n.xdco.xfold3.ntie": ("xfold3.plate", "vss", "dco_coarse"),
                 "n.xdco.xlsb2.nbufn": ("xlsb2.plate", "vss", "dco_fine")}
    assert ring.device_group("r.xbias.rf") == "bias"
    assert ring.device_group("n.xdco.nrn1") == "ring nmos"
    assert ring.device_group("n.xdco.nrp0") == "ring pmos"
    assert ring.device_group("n.xdco.nhead") == "header"
    assert ring.device_group("n.xdco.xtap2.np") == "taps"
    assert ring.device_group("n.xdco.nfix0") == "fixed load"
    assert ring.device_group("n.xdco.xfold3.ntie", terminals) == "coarse units"
    assert ring.device_group("n.xdco.xlsb2.nbufn", terminals) == "fine units"
    assert ring.device_group("n.xdco.xcoarse3.ncap") == "other"


def test_figure_of_merit():
    # -100 dBc/Hz at 1 MHz from 6 GHz on 5 mW
    assert ring.figure_of_merit(-100.0, 6e9, 5e-3) == pytest.approx(100 + 75.563 - 6.990, abs=1e-3)


def test_bias_points_sample_one_period(tmp_path):
    centres, _, stop = ring.kick_plan(PERIOD)
    time = np.arange(0, stop, 0.5e-12)
    waves = ring_waves(time, lambda t: 2 * np.pi * t / PERIOD)
    path = write_wrdata(tmp_path / "run.txt", time, waves + [np.full_like(time, 0.55)])
    phases, points = ring.bias_points(path, PERIOD, count=4)
    assert phases == pytest.approx([0, np.pi / 2, np.pi, 3 * np.pi / 2])
    # each point starts at a rising mid crossing of ring0
    assert [point["ring0"] for point in points] == pytest.approx([0.3, 0.6, 0.3, 0.0], abs=2e-3)
    assert points[1]["vring"] == pytest.approx(0.55)


# divider restart

def test_restart_range_from_release_phases():
    period = 1 / 6e9
    clock = np.arange(0, 30e-9, period) + 10e-12
    releases = 1e-9 + (30 * np.arange(4) + np.array([0.1, 0.3, 0.55, 0.8])) * period
    fixed = 25e-12
    ticks = np.array([clock[clock > r][0] for r in releases])
    # the release at 0.8 falls in the latch's setup window and is taken one period later
    ticks[3] += period
    divided = ticks + 24 * period + fixed
    offsets, parts = restart.restart_offsets(clock, divided, releases, 24, period)
    assert offsets == pytest.approx(divided - releases - 24 * period)
    assert restart.restart_range(parts, period) == pytest.approx((fixed, fixed + period))
    assert restart.restart_range(parts[::-1], period) == pytest.approx((fixed, fixed + period))


def test_restart_rejects_missing_or_spread_edges():
    period = 1 / 6e9
    clock = np.arange(0, 10e-9, period)
    with pytest.raises(ValueError):
        restart.restart_offsets(clock, np.array([0.5e-9]), [1e-9], 24, period)
    with pytest.raises(ValueError):
        restart.restart_offsets(clock, np.array([1e-9 + 30 * period]), [1e-9], 24, period)
    with pytest.raises(ValueError):
        restart.restart_range([0.0, 0.4 * period], period)
    with pytest.raises(ValueError):
        restart.restart_range([], period)


# oscillator tuning

def band_rows(skip=None, swap=None):
    rows = []
    for band in range(64):
        for fine in (0, dco.FINE_MAX):
            period = 100.0 + 4.0 * band + (6.0 if fine else 0.0)
            if band == swap:
                period = 100.0 + 4.0 * band + (0.0 if fine else 6.0)
            if (band, fine) != skip:
                rows.append({"coarse": band, "fine": fine, "prop": dco.PROP_REST, "period_ps": period})
    return rows


def test_band_table_pairs_and_checks():
    table, measured = bands.band_table(band_rows()[::-1])
    assert len(table) == 64 and measured == list(range(64))
    assert table[5] == pytest.approx((120e-12, 126e-12))
    with pytest.raises(ValueError):
        bands.band_table(band_rows(skip=(7, dco.FINE_MAX)))
    with pytest.raises(ValueError):
        bands.band_table(band_rows(swap=9))
    with pytest.raises(ValueError):
        bands.band_table([row for row in band_rows() if row["coarse"] != 63])


def test_band_table_interpolates_left_out_bands():
    rows = [row for row in band_rows() if row["coarse"] % 4 == 0 or row["coarse"] == 63]
    rows = [dict(row, period_ps=row["period_ps"] + 0.01 * row["coarse"] ** 2) for row in rows]
    table, measured = bands.band_table(rows)
    assert 6 not in measured and len(measured) == 17
    # halfway between bands 4 and 8
    assert table[6][0] == pytest.approx(0.5 * (116.16 + 132.64) * 1e-12)
    assert table[8][1] == pytest.approx((132.64 + 6.0) * 1e-12)


def test_band_groups_cover_the_bands_rising():
    runs = bands.band_groups(range(64))
    covered = sorted(point for run in runs for point in run)
    assert covered == [(band, fine) for band in range(64) for fine in (0, dco.FINE_MAX)]
    for run in runs:
        coarse = [point[0] for point in run]
        assert coarse == sorted(coarse)
    assert runs[0][0][0] > runs[-1][0][0]


def test_sparse_bands_hold_both_ends():
    assert bands.sparse_bands() == [0, 8, 16, 24, 32, 40, 48, 56, 63]
    assert bands.sparse_bands(1) == list(range(64))


def test_uncovered_finds_bands_in_the_span():
    # bands 0, 4, 8 and 63 measured, 4.2 GHz falls between the tops of bands 6 and 7
    measured = {0: (1 / 5.0e9, 1 / 4.6e9), 4: (1 / 4.5e9, 1 / 4.1e9), 8: (1 / 4.0e9, 1 / 3.6e9),
                63: (1 / 2.7e9, 1 / 2.5e9)}
    assert bands.uncovered(measured, cover=(4.2, 7.1)) == [1, 2, 3, 5, 6]
    assert bands.uncovered(measured, cover=(4.7, 7.1)) == [1, 2]


def test_target_setting_prefers_the_band_centred_on_the_target():
    target = 1 / 6e9
    table = [(target - 10e-12, target + 2e-12), (target - 6e-12, target + 6e-12), (target + 1e-12, target + 9e-12)]
    assert bands.target_setting(table) == (1, 512, 512)
    assert bands.target_setting(table[::-1]) == (1, 512, 512)
    band, fine, _ = bands.target_setting(table, bands=[0, 2])
    assert band == 0 and abs(fine - 10 / 12 * dco.FINE_MAX) <= 1
    with pytest.raises(ValueError):
        bands.target_setting([(1e-10, 1.1e-10)])


def test_unit_steps_known_ratios():
    lsb = 8e-15
    periods = [160e-12, 160e-12 + 31 * lsb, 160e-12 + 32 * 0.98 * lsb, 160e-12 + 3 * 1.1 * lsb]
    assert bands.unit_steps(periods) == pytest.approx((lsb, 0.98, 1.1))
    with pytest.raises(ValueError):
        bands.unit_steps([periods[1], periods[0]] + periods[2:])
    with pytest.raises(ValueError):
        bands.unit_steps(periods[:3])


def test_step_settings_stay_in_one_segment():
    settings = bands.step_settings(20, 480)
    assert settings[0] == (20, 480, dco.PROP_REST)
    assert settings[1][1] // 32 == settings[0][1] // 32
    assert settings[2][1] // 32 == settings[0][1] // 32 + 1
    assert settings[3] == (20, 480, dco.PROP_UNITS)


# decks

ENV = {"header": "header.spice", "netlist": "cells.spice", "vdd": 0.7}


def test_noise_deck_reads_each_spectrum_plot():
    points = [{node: 0.1 * k for k, node in enumerate(ring.HELD_NODES)}] * 2
    deck = ring.noise_deck(ENV, (20, 400), points, "part0")
    analyses = [line for line in deck.splitlines() if line.startswith("noise ")]
    plots = [line for line in deck.splitlines() if line.startswith("setplot ")]
    assert len(analyses) == 8 and plots == ["setplot noise%d" % (2 * k + 1) for k in range(8)]
    assert "write noise_part0_01_vring.raw" in deck
    assert " sparse" in deck and "klu" not in deck.lower()
    assert deck.count("alter Vhold_ring0") == 2


def test_reference_run_keeps_the_kick_breakpoints():
    reference = ring.isf_deck(ENV, (20, 400), PERIOD, 4e-15, False)
    kicked = ring.isf_deck(ENV, (20, 400), PERIOD, 4e-15, True)

    def source(deck, node):
        line = [line for line in deck.splitlines() if line.startswith("Ikick_" + node)][0]
        words = line.split("pwl(")[1].rstrip(")").split()
        return words[0::2], [float(value) for value in words[1::2]]

    for node in ("ring0", "vring"):
        times, levels = source(reference, node)
        kicked_times, kicked_levels = source(kicked, node)
        assert times == kicked_times and not any(levels)
        # each triangle carries the charge: peak times half the base
        assert max(kicked_levels) * ring.KICK_WIDTH / 2 == pytest.approx(4e-15)


# folded bank units

DCO_NETLIST = (spice.ROOT / "spice" / "dco.sp").read_text()
BAND_RUN = [(20, 0), (20, dco.FINE_MAX), (21, 0), (21, dco.FINE_MAX)]


def folded_calls(text):
    calls = [fold.unit_call(line) for line in text.splitlines()]
    ties = [line.split() for line in text.splitlines() if line.startswith("Rtie_")]
    return [call for call in calls if call], ties


def test_folding_keeps_every_unit_and_its_wire_load():
    text, before, after = fold.folded_dco(DCO_NETLIST, [(17, 435, 3)])
    calls, ties = folded_calls(text)
    assert before == dco.COARSE_UNITS + 2 * dco.FINE_UNITS + dco.PROP_UNITS and after == len(calls) < 20
    units = {"dco_coarse": 0, "dco_fine": 0}
    for _, _, _, cell, count, _ in calls:
        units[cell] += count
    assert units == {"dco_coarse": 63, "dco_fine": 31 + 31 * 32 + 6}
    assert sum(call[5] for call in calls) == before
    # every port stays driven: one through its unit, the rest tied to it
    assert len(ties) + len(calls) == before


def test_folding_joins_only_codes_that_move_alike():
    text, _, _ = fold.folded_dco(DCO_NETLIST, BAND_RUN)
    calls, ties = folded_calls(text)
    by_code = {call[1]: call for call in calls}
    # coarse20 alone turns on between the bands
    assert by_code["coarse20"][4] == 1
    tied = {words[1]: words[2] for words in ties}
    assert "coarse20" not in tied and tied["coarse19"] != "coarse20"
    levels = [dco.code_levels(*dco.setting(item)) for item in BAND_RUN]
    for words in ties:
        port, first = words[1], words[2]
        assert [column[port] for column in levels] == [column[first] for column in levels]
        assert words[3] == "1"


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Xlsb5 vdd vss fine_lsb5", "Xlsb5 vdd vss fine_lsb4"),
    lambda text: text.replace("Xcoarse7 vdd vss coarse7 ring1 dco_coarse", ""),
    lambda text: text.replace(".subckt dco vdd", ".subckt dcox vdd"),
])
def test_folding_refuses_a_garbled_netlist(change):
    with pytest.raises(ValueError):
        fold.folded_dco(change(DCO_NETLIST), [(17, 435, 3)])


def test_netlist_loses_one_subcircuit_whole():
    before = ".subckt a x\nR1 x 0 1\n.ends a\n"
    after = ".subckt b y\n+ z\n.ends b\n"
    text = before + ".subckt dco p q\n+ r s\nN1 p q r s nmos\n.ends dco\n" + after
    assert fold.without_subckt(text, "dco") == before + after


def ring_run(path, period, stop=2e-9):
    time = np.arange(0, stop, 0.25e-12)
    return write_wrdata(path, time, ring_waves(time, lambda t: 2 * np.pi * t / period) + [np.full_like(time, 0.55)])


def test_fold_error_is_the_folded_period_less_the_written_out_one(tmp_path):
    plain = ring_run(tmp_path / "plain.txt", PERIOD)
    slower = ring_run(tmp_path / "slower.txt", PERIOD + 2e-15)
    assert fold.fold_error(plain, slower, 0.6, PERIOD) == pytest.approx(2e-15, abs=0.05e-15)
    assert fold.fold_error(slower, plain, 0.6, PERIOD) == pytest.approx(-2e-15, abs=0.05e-15)


def test_fold_error_refuses_a_short_or_garbled_run(tmp_path):
    plain = ring_run(tmp_path / "plain.txt", PERIOD)
    short = ring_run(tmp_path / "short.txt", PERIOD, stop=1e-9)
    with pytest.raises(spice.SimulationError):
        fold.fold_error(plain, short, 0.6, PERIOD)
    garbled = tmp_path / "garbled.txt"
    np.savetxt(garbled, np.loadtxt(plain)[:, :5])
    with pytest.raises(spice.SimulationError):
        fold.fold_error(plain, garbled, 0.6, PERIOD)


def test_gate_lets_the_lowest_rank_go_first():
    slots = gate.Gate(1)
    order, threads = [], []

    def take(rank, name):
        with slots.slot(rank):
            order.append(name)

    with slots.slot():
        for rank, name in ((1, "late"), (0, "early"), (1, "later")):
            threads.append(threading.Thread(target=take, args=(rank, name)))
            threads[-1].start()
            deadline = time.monotonic() + 5
            while len(slots.waiting) < len(threads):
                assert time.monotonic() < deadline, "a run never queued"
                time.sleep(0.005)
    for thread in threads:
        thread.join(5)
    assert order == ["early", "late", "later"]


def failing_runs(tmp_path, failures, message="Warning: source stepping failed"):
    """A run that fails `failures` times with the given log line, then succeeds, and the
    netlists it was handed with their text."""
    handed = []

    def run(env):
        handed.append((env["netlist"], Path(env["netlist"]).read_text()))
        if len(handed) <= failures:
            (tmp_path / "run.log").write_text(message + "\n")
            raise spice.SimulationError("no operating point")
        return "rows"

    return run, handed


def test_folded_run_falls_back_while_there_is_no_operating_point(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DCO_NETLIST)
    env = {"netlist": str(netlist)}
    folded = fold.Folded()
    run, handed = failing_runs(tmp_path, 2)
    assert folded.run(env, tmp_path, "run", [(17, 435, 3)], run) == "rows" and folded.retries == 2
    assert "pivrel=1e-07" in handed[2][1] and "pivrel" not in handed[0][1] and "Xfold0" in handed[0][1]
    run, handed = failing_runs(tmp_path, 3)
    assert folded.run(env, tmp_path, "run", [(17, 435, 3)], run) == "rows"
    assert handed[-1][0] == str(netlist) and folded.retries == 5


def test_folded_run_passes_other_failures_on(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DCO_NETLIST)
    env = {"netlist": str(netlist)}
    run, handed = failing_runs(tmp_path, 1, "Error: timestep too small")
    with pytest.raises(spice.SimulationError):
        fold.Folded().run(env, tmp_path, "run", [(17, 435, 3)], run)
    assert len(handed) == 1
    run, handed = failing_runs(tmp_path, 5)
    with pytest.raises(spice.SimulationError):
        fold.Folded().run(env, tmp_path, "run", [(17, 435, 3)], run)
    assert len(handed) == 4


def test_isf_from_kicks_scales_by_charge():
    assert ring.isf_from_kicks([0.01, -0.02], 1e-17, 2e-15) == pytest.approx([2.0, -4.0])
    with pytest.raises(ValueError):
        ring.isf_from_kicks([0.01], 0.0, 2e-15)


def test_isf_stats():
    x = np.linspace(0, 1, 400, endpoint=False)
    rms, dc = ring.isf_stats(np.sin(2 * np.pi * x) + 0.2)
    assert rms == pytest.approx(np.sqrt(0.5 + 0.04), rel=1e-6)
    assert dc == pytest.approx(0.2, abs=1e-9)


def test_bias_rates_keep_the_filter_shape():
    # a bias resistor whose current into ring0 falls 20 dB a decade above 1 MHz, on 1e12 rad/C
    density = 1e-11 / np.sqrt(1 + (FREQUENCY / 1e6) ** 2)
    flicker = np.full(FREQUENCY.size, 1e-20)
    devices = {"r.xbias.rf": (density, flicker), "n.xdco.nrn2": (np.full(FREQUENCY.size, 1e-11), flicker)}
    terminals = {"n.xdco.nrn2": ("ring0", "vss"), "r.xbias.rf": ("dio", "vstarve")}
    phases, points = bias_points_with({"ring0": devices})
    frequency, rate = ring.bias_rates(flat_isf(1e12, 0.0), phases, points, terminals)
    assert np.allclose(frequency, FREQUENCY)
    assert rate == pytest.approx(1e2 / (1 + (FREQUENCY / 1e6) ** 2), rel=1e-9)
    # twice the sensitivity, four times the rate
    assert ring.bias_rates(flat_isf(2e12, 0.0), phases, points, terminals)[1] == pytest.approx(4 * rate, rel=1e-9)


def test_bias_rates_fail_without_a_bias_device():
    devices = {"n.xdco.nrn2": (np.full(FREQUENCY.size, 1e-11), np.full(FREQUENCY.size, 1e-20))}
    phases, points = bias_points_with({"ring0": devices})
    with pytest.raises(ValueError):
        ring.bias_rates(flat_isf(1e12, 0.0), phases, points, {"n.xdco.nrn2": ("ring0", "vss")})
    with pytest.raises(ValueError):
        ring.bias_rates(flat_isf(1e12, 0.0), phases[:-1], points, {})
