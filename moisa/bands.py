import numpy as np

from moisa import dco

TARGET_GHZ = 6.0

BAND_GROUP = 4
BAND_PERIODS = 1
BAND_SETTLE = 1
# every eighth band first, then every band that reaches the span where N = 16 to 28 can lock
SPARSE_STEP = 8
COVER_GHZ = (3.85, 7.2)
STEP_PERIODS = 3
STEP_SETTLE = 1
STEP_PS = 1.0


def sparse_bands(step=SPARSE_STEP):
    last = dco.COARSE_UNITS
    return sorted(set(range(0, last + 1, step)) | {last})


def band_groups(bands, group=BAND_GROUP):
    """Runs of the band table, each a few bands at fine 0 and the top fine code, the coarse
    code only rising along a run. The slowest runs come first so that a pool stays full."""
    bands = sorted(bands)
    runs = [[(band, fine) for band in bands[start:start + group] for fine in (0, dco.FINE_MAX)]
            for start in range(0, len(bands), group)]
    return list(reversed(runs))


def uncovered(measured, cover=COVER_GHZ):
    """Bands not yet measured whose fine range, interpolated from their measured neighbours,
    reaches the cover span (GHz). measured[band] = (period at fine 0, at the top fine code)."""
    bands = sorted(measured)
    missing = []
    for band in range(dco.COARSE_UNITS + 1):
        if band in measured:
            continue
        fast = np.interp(band, bands, [measured[b][0] for b in bands])
        slow = np.interp(band, bands, [measured[b][1] for b in bands])
        if 1e-9 / slow <= cover[1] and 1e-9 / fast >= cover[0]:
            missing.append(band)
    return missing


def band_table(rows):
    """64 (period at fine 0, period at the top fine code) pairs in s from run_settings rows,
    and the measured bands. A band left out is interpolated in band from its measured
    neighbours, and the first and the last band must be measured."""
    table = {}
    for row in rows:
        if row["prop"] != dco.PROP_REST or row["fine"] not in (0, dco.FINE_MAX):
            raise ValueError("band table row at coarse %d fine %d prop %d" % (row["coarse"], row["fine"], row["prop"]))
        table.setdefault(row["coarse"], {})[row["fine"]] = row["period_ps"] * 1e-12
    half = [band for band, ends in table.items() if len(ends) != 2]
    if half:
        raise ValueError("band table has only one end of coarse %s" % ", ".join(str(band) for band in half[:8]))
    if 0 not in table or dco.COARSE_UNITS not in table:
        raise ValueError("band table lacks the first or the last band")
    measured = sorted(table)
    pairs = []
    for band in range(dco.COARSE_UNITS + 1):
        pair = [float(np.interp(band, measured, [table[b][fine] for b in measured]))
                for fine in (0, dco.FINE_MAX)]
        pairs.append(tuple(pair))
    for band, (fast, slow) in enumerate(pairs):
        if not slow > fast > 0:
            raise ValueError("band %d: the top fine code does not slow the oscillator" % band)
    return pairs, measured


def target_setting(table, bands=None, ghz=TARGET_GHZ):
    """Band and fine code nearest ghz, in the band (of `bands`, by default all) whose fine
    range holds it nearest its middle, and the step setting around it (the first code of its
    MSB segment)."""
    period = 1e-9 / ghz
    best = None
    for band, (fast, slow) in enumerate(table):
        if bands is not None and band not in bands:
            continue
        if fast <= period <= slow:
            share = (period - fast) / (slow - fast)
            if best is None or abs(share - 0.5) < abs(best[1] - 0.5):
                best = (band, share)
    if best is None:
        raise ValueError("no band reaches %.3g GHz" % ghz)
    band, share = best
    fine = int(round(share * dco.FINE_MAX))
    msb = min(fine // 32, dco.FINE_UNITS - 1)
    return band, fine, 32 * msb


def step_settings(band, base):
    """Held settings for the unit steps: the MSB segment start, 31 LSB units up, one MSB unit
    up, and the proportional bank full."""
    return [(band, base, dco.PROP_REST), (band, base + 31, dco.PROP_REST),
            (band, base + 32, dco.PROP_REST), (band, base, dco.PROP_UNITS)]


def unit_steps(periods):
    """LSB period step (s), MSB unit against 32 LSB units, and proportional unit against the
    LSB, from the periods of the step_settings in order."""
    base, lsb_up, msb_up, prop_up = (float(p) for p in periods)
    lsb = (lsb_up - base) / 31
    if not lsb > 0:
        raise ValueError("31 LSB units do not slow the oscillator")
    msb_to_32lsb = (msb_up - base) / (32 * lsb)
    prop_to_lsb = (prop_up - base) / ((dco.PROP_UNITS - dco.PROP_REST) * lsb)
    if not (msb_to_32lsb > 0 and prop_to_lsb > 0):
        raise ValueError("an MSB or proportional unit does not slow the oscillator")
    return lsb, msb_to_32lsb, prop_to_lsb
