from concurrent.futures import ThreadPoolExecutor

import numpy as np

from moisa import dco, fold, spice

REF_GHZ = 0.25


def folded_rows(env, folder, points, count, shared=False, **options):
    """A row (see dco.run_settings) for each held point, one run a point with the bank units
    folded. With shared, every run folds as for all the points, so the decks differ in their
    code levels alone and a slope between them carries no folding error."""
    folded = fold.Folded()
    folder = spice.Path(folder)
    with ThreadPoolExecutor(max_workers=count) as pool:
        jobs = [pool.submit(folded.run, env, folder / ("run%03d" % k), "run", points if shared else [point],
                            lambda deck_env, k=k, point=point: dco.run_settings(
                                deck_env, folder / ("run%03d" % k), [point], **options))
                for k, point in enumerate(points)]
        return [rows[0] for rows in dco.gather(jobs)]


def _inverse_fit(codes, frequencies):
    """1/f is close to linear in the added capacitance, so fit that and invert."""
    slope, intercept = np.polyfit(codes, 1.0 / np.asarray(frequencies), 1)
    return slope, intercept


def find(env, folder, n, count=3, span=16, refine=True, settle=40, periods=24):
    """Coarse band and fine code that put the oscillator near n times the reference, from
    oscillator runs at the corner, with the fine LSB and the proportional unit there.

    A band table sketch and the bands around the target give the band and a first fine
    code. With refine, two fine codes `span` apart and the proportional bank empty and full
    between them give the fine code, the LSB and the proportional unit.
    """
    codes = find_band(env, folder, n, count)
    if not refine:
        return codes
    return units(env, folder, n, codes["band"], codes["fine_exact"], count, span, settle, periods)


def guess_band(env, folder, n, count=3):
    """Band whose middle lies nearest n times the reference, from three bands at fine middle."""
    target = n * REF_GHZ
    middle = dco.FINE_MAX // 2
    sketch = [0, 31, 63]
    frequencies = [row["f_ghz"] for row in folded_rows(env, spice.Path(folder) / "bands",
                                                       [(c, middle) for c in sketch], count)]
    slope, intercept = _inverse_fit(sketch, frequencies)
    return int(np.clip(round((1.0 / target - intercept) / slope), 0, dco.COARSE_UNITS))


def find_band(env, folder, n, count=3):
    """Band and first fine code from the band sketch and the bands around the target."""
    target = n * REF_GHZ
    folder = spice.Path(folder)
    middle = dco.FINE_MAX // 2

    guess = guess_band(env, folder, n, count)
    bands = [c for c in (guess - 1, guess, guess + 1) if 0 <= c <= dco.COARSE_UNITS]

    points = [(band, code) for band in bands for code in (0, middle, dco.FINE_MAX)]
    frequencies = [row["f_ghz"] for row in folded_rows(env, folder / "near", points, count)]
    best = None
    for index, band in enumerate(bands):
        f_low_code, f_mid, f_high_code = frequencies[3 * index:3 * index + 3]
        # inside the band's fine range, nearest its middle
        if not f_high_code <= target <= f_low_code:
            continue
        fine_slope, fine_intercept = _inverse_fit([0, middle, dco.FINE_MAX],
                                                  [f_low_code, f_mid, f_high_code])
        fine = (1.0 / target - fine_intercept) / fine_slope
        if best is None or abs(fine - middle) < abs(best[1] - middle):
            best = (band, fine)
    if best is None:
        raise spice.SimulationError("no band near %d reaches %.3f GHz" % (guess, target))
    band, fine = best
    return {"band": band, "fine": int(np.clip(round(fine), 0, dco.FINE_MAX)),
            "fine_exact": fine, "target_ghz": target}


def units(env, folder, n, band, fine, count=3, span=16, settle=40, periods=24):
    """Fine code, fine LSB and proportional unit around a first fine code in one band, from
    two fine codes `span` apart and the proportional bank empty and full between them."""
    target = n * REF_GHZ
    folder = spice.Path(folder)
    centre = int(np.clip(round(fine), span, dco.FINE_MAX - span))
    points = [(band, centre - span), (band, centre + span), (band, centre, 0),
              (band, centre, dco.PROP_UNITS)]
    # the proportional step is about 50 fs, so the step is 1 ps, because a 3 ps step beats with
    # the period by more than 10 fs
    rows = folded_rows(env, folder / "fine", points, count, shared=True, periods=periods, settle=settle,
                       step_ps=1.0)
    periods_ns = [1.0 / row["f_ghz"] for row in rows]
    fine_slope, fine_intercept = _inverse_fit([centre - span, centre + span],
                                              [row["f_ghz"] for row in rows[:2]])
    if not fine_slope > 0:
        raise spice.SimulationError("the period does not rise with the fine code in band %d" % band)
    fine = (1.0 / target - fine_intercept) / fine_slope
    return {
        "band": band,
        "fine": int(np.clip(round(fine), 0, dco.FINE_MAX)),
        "fine_exact": fine,
        "target_ghz": target,
        "lsb_ps_per_ref": fine_slope * 1e3 * n,
        "lsb_fs": fine_slope * 1e6,
        "prop_to_lsb": (periods_ns[3] - periods_ns[2]) / dco.PROP_UNITS / fine_slope,
        "rows": rows,
    }
