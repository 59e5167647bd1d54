from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from moisa import bands, dco, detector, model, noise
from moisa.gate import Gate
from moisa.restart import restart_delay
from moisa.ring import (KICK_SHARE, drift_coefficients, drift_runs, isf_from_kicks, isf_stats, periodic,
                        ring_noise, ring_runs)

REF_PERIOD = 4e-9
# the temperature drift and the divider's restart are taken at the settings of both ends of N
# and of the target, where relock and start-up are worst and where the loop sits
SETTING_RATIOS = (16, 24, 28)
# Two releases half a period apart, because four releases a quarter period apart gave fixed
# parts within 0.01 ps of each other at N = 16, 24 and 28 (schematic, model bench at tt, 31c2b75).
RESTART_PHASES = 2


def measure(env, folder, count=3):
    """Measure every block at the corner of env and return (parameters, extras): the
    parameters dict of the phase-domain model and the raw results behind it."""
    folder = Path(folder)
    gate = Gate(count)
    # the band table and then the ring make the longest path, so the restart, the detector and
    # the unit steps take the slots that those runs leave free
    late = gate.ranked(1)
    with ThreadPoolExecutor(max_workers=16) as pool:
        restart = trip = None
        # sparse bands, then the bands they show in the span, and any the denser table adds
        rows, extra, passes = [], bands.sparse_bands(), 0
        while extra:
            runs = [pool.submit(gate.settings, env, folder / ("bands%02d" % run[0][0]), run,
                                bands.BAND_PERIODS, bands.BAND_SETTLE) for run in bands.band_groups(extra)]
            if restart is None:
                restart = {n: pool.submit(restart_delay, env, folder / ("restart_n%d" % n),
                                          ghz=n / REF_PERIOD * 1e-9, ratio=n, run=late, phases=RESTART_PHASES)
                           for n in SETTING_RATIOS}
            elif trip is None:
                trip = pool.submit(detector.characterise, env, folder / "detector")
            rows += [row for result in dco.gather(runs) for row in result]
            table, measured = bands.band_table(rows)
            extra = bands.uncovered({band: table[band] for band in measured})
            passes += 1
            if passes > 3:
                raise ValueError("bands %s still uncovered after three passes" % extra)
        if trip is None:
            trip = pool.submit(detector.characterise, env, folder / "detector")
        band, fine, base = bands.target_setting(table, measured)

        near = min(rows, key=lambda row: abs(row["f_ghz"] - bands.TARGET_GHZ))
        period = table[band][0] + fine / dco.FINE_MAX * (table[band][1] - table[band][0])
        current = near["dco_mw"] * 1e-3 / env["vdd"]
        charge = KICK_SHARE * current / (3 / period)
        runs = ring_runs(env, folder / "ring", (band, fine), period, charge, gate, pool)
        settings = []
        for n in SETTING_RATIOS:
            ghz = n / REF_PERIOD * 1e-9
            if ghz != bands.TARGET_GHZ:
                at_band, at_fine, _ = bands.target_setting(table, measured, ghz)
                settings.append(("n%d" % n, (at_band, at_fine), 1e-9 / ghz))
        drifts = drift_runs(env, folder / "drift", settings, gate, pool)
        # unit steps, one held setting a run, so that every run drifts alike from its start
        steps = [pool.submit(gate.settings, env, folder / ("step%d" % k), [item],
                             bands.STEP_PERIODS, bands.STEP_SETTLE, bands.STEP_PS, rank=1)
                 for k, item in enumerate(bands.step_settings(band, base))]
        ring = ring_noise(env, folder / "ring", (band, fine), period, charge, runs, gate)
        lsb, msb_to_32lsb, prop_to_lsb = bands.unit_steps([result[0]["period_ps"] * 1e-12
                                                           for result in dco.gather(steps)])
        trip = trip.result()
        drift = drift_coefficients(env, folder / "drift", settings, drifts)
        restarts = {n: future.result() for n, future in restart.items()}

    target_n = round(bands.TARGET_GHZ * 1e9 * REF_PERIOD)
    drift["n%d" % target_n] = ring["frequency_per_c"]
    (low, high), offsets = restarts[target_n]

    isf = ring["isf"]
    q_max = isf["capacitance_f"] * isf["swing_v"]
    gamma = isf_from_kicks(isf["ring_sensitivity"] * isf["charge_c"], isf["charge_c"], q_max)
    isf_rms, isf_dc = isf_stats(periodic(isf["ring_phase"], gamma, 2 * np.pi * np.arange(360) / 360))
    params = {
        "corner": env["name"],
        "ref_period_s": REF_PERIOD,
        "vdd": env["vdd"],
        "temp": env["temp"],
        "band_period_s": [list(pair) for pair in table],
        "lsb_s": lsb,
        "msb_to_32lsb": msb_to_32lsb,
        "prop_to_lsb": prop_to_lsb,
        "detector_offset_s": trip.offset,
        "detector_hysteresis_s": trip.hysteresis,
        "detector_noise_s": model.TYPED["detector_noise_s"].value,
        "restart_delay_s": (low, high),
        "ring_white_dbc": ring["white_dbc"],
        "ring_flicker_corner_hz": ring["flicker_corner_hz"],
        "isf_rms": isf_rms,
        "isf_dc": isf_dc,
        "q_max_c": q_max,
        "reference_floor_dbc": model.TYPED["reference_floor_dbc"].value,
        "frequency_per_c": ring["frequency_per_c"],
        "frequency_per_c_by_n": [[n, drift["n%d" % n]] for n in SETTING_RATIOS],
        "restart_delay_by_n": [[n] + list(restarts[n][0]) for n in SETTING_RATIOS],
        "bias_fm_hz": list(ring["frequency"]),
        "bias_fm_psd": list(ring["bias_fm_psd"]),
    }
    extras = {
        "target": (band, fine, base),
        "measured_bands": measured,
        "ring": ring,
        "detector_resolution_s": trip.resolution,
        "detector_trips_s": (trip.after_up, trip.after_dn),
        "detector_scatter_s": trip.scatter,
        "detector_window_step_s": trip.window_step,
        "restart_offsets_s": offsets,
        "fold_error_s": ring["fold_error_s"],
        "fold_retries": gate.folded.retries,
    }
    return params, extras


def figures(params, extras):
    """Block figures for the bench log, as name to number."""
    table = params["band_period_s"]
    band, fine, _ = extras["target"]
    ring = extras["ring"]
    isf = ring["isf"]
    values = {
        "f_top_ghz": 1e-9 / table[0][0],
        "f_bottom_ghz": 1e-9 / table[-1][1],
        "bands_measured": len(extras["measured_bands"]),
        "target_band": band,
        "target_fine": fine,
        "lsb_fs": params["lsb_s"] * 1e15,
        "lsb_ps_per_ref": params["lsb_s"] * 1e12 * REF_PERIOD * bands.TARGET_GHZ * 1e9,
        "msb_to_32lsb": params["msb_to_32lsb"],
        "prop_to_lsb": params["prop_to_lsb"],
        "detector_offset_ps": params["detector_offset_s"] * 1e12,
        "detector_resolution_ps": extras["detector_resolution_s"] * 1e12,
        "detector_hysteresis_ps": params["detector_hysteresis_s"] * 1e12,
        "detector_trip_after_up_ps": extras["detector_trips_s"][0] * 1e12,
        "detector_trip_after_dn_ps": extras["detector_trips_s"][1] * 1e12,
        "detector_scatter_ps": extras["detector_scatter_s"] * 1e12,
        "detector_window_step_ps": extras["detector_window_step_s"] * 1e12,
        "restart_delay_min_ps": params["restart_delay_s"][0] * 1e12,
        "restart_delay_max_ps": params["restart_delay_s"][1] * 1e12,
        "ring_ghz": 1e-9 / isf["period_s"],
        "ring_white_dbc": params["ring_white_dbc"],
        "ring_l1mhz_dbc": ring["total_dbc"],
        "ring_power_mw": ring["power_w"] * 1e3,
        "ring_fom_db": ring["fom_db"],
        "ring_noise_devices": ring["devices"],
        "ring_ppm_per_c": ring["frequency_per_c"] * 1e6,
        "ring_ppm_per_c_written_out": ring["frequency_per_c_written_out"] * 1e6,
        "ring_other_temp_c": params["temp"] + ring["warm_c"],
        "ring_flicker_corner_khz": params["ring_flicker_corner_hz"] * 1e-3,
        "ring_flicker_slope": ring["flicker_slope"],
        "isf_rms": params["isf_rms"],
        "isf_dc": params["isf_dc"],
        "q_max_fc": params["q_max_c"] * 1e15,
        "node_ff": isf["capacitance_f"] * 1e15,
        "isf_drift_fs": isf["drift_s"] * 1e15,
        "fold_error_fs": extras["fold_error_s"] * 1e15,
        "fold_error_other_temp_fs": ring["fold_error_warm_s"] * 1e15,
        "fold_retries": extras["fold_retries"],
    }
    for n, per_c in params["frequency_per_c_by_n"]:
        values["ring_ppm_per_c_n%d" % n] = per_c * 1e6
    for n, low, high in params["restart_delay_by_n"]:
        values["restart_delay_min_ps_n%d" % n] = low * 1e12
        values["restart_delay_max_ps_n%d" % n] = high * 1e12
    values.update(bias_figures(ring))
    for group, share in sorted(ring["split"].items()):
        name = group.replace(" and ", "_").replace(" ", "_")
        values["ring_white_%s_pct" % name] = 100 * share["white_share"]
        values["ring_flicker_%s_pct" % name] = 100 * share["flicker_share"]
    return values


BIAS_OFFSETS_HZ = (1e4, 1e5, 1e6, 1e7)


def bias_figures(ring):
    """The bias's phase noise at 6 GHz at a few offsets, and its share of the ring's own and
    the bias's sum at 1 MHz."""
    frequency = np.asarray(ring["frequency"], dtype=float)
    scale = (bands.TARGET_GHZ * 1e9 * ring["isf"]["period_s"]) ** 2
    values = {}
    for offset in BIAS_OFFSETS_HZ:
        rate = np.exp(np.interp(np.log(offset), np.log(frequency), np.log(np.maximum(ring["bias_rate"], 1e-300))))
        values["bias_l%s_dbc" % _offset_name(offset)] = float(noise.dbc(scale * rate / (2 * np.pi * offset) ** 2))
    own = 10 ** (ring["total_dbc"] / 10)
    bias = 10 ** (values["bias_l1mhz_dbc"] / 10)
    values["bias_share_1mhz_pct"] = 100 * bias / (own + bias)
    return values


def _offset_name(offset):
    for unit, size in (("mhz", 1e6), ("khz", 1e3)):
        if offset >= size:
            return "%g%s" % (offset / size, unit)
    return "%ghz" % offset
