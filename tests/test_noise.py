import numpy as np
import pytest

from moisa import noise


def test_white_fm_walk_matches_the_analytic_l():
    # D = 2.25e-17 s gives 0.3 ps a 4 ns cycle and L(1 MHz) = -90.92 dBc/Hz at 6 GHz
    level = 10 * np.log10(2.25e-17 * 6e9 ** 2 / 1e6 ** 2)
    assert level == pytest.approx(-90.915, abs=0.01)
    assert noise.cycle_walk_s(level, 1e6, 6e9, 4e-9) == pytest.approx(0.3e-12, rel=1e-6)
    assert noise.cycle_walk_s(level + 6.02, 1e6, 6e9, 4e-9) == pytest.approx(0.6e-12, rel=1e-3)


def test_white_fm_run_has_the_analytic_spectrum():
    rng = np.random.default_rng(5)
    walk = 0.3e-12
    x = np.cumsum(walk * rng.standard_normal(2 ** 18))
    f, s_x = noise.time_error_psd(x, 4e-9, segment=2 ** 14)
    near = (f > 0.5e6) & (f < 2e6)
    expected = noise.time_psd_white_fm(f[near], walk ** 2 / 4e-9)
    assert np.mean(s_x[near] / expected) == pytest.approx(1.0, rel=0.1)
    level = noise.time_psd_dbc(np.mean(s_x[near] * f[near] ** 2) / 1e6 ** 2, 6e9)
    assert level == pytest.approx(-90.92, abs=0.5)







def test_flicker_run_has_a_one_over_f_cubed_spectrum():
    constant = 5.6e-18
    increments = noise.flicker_increments(2 ** 18, 4e-9, constant, 1e6, np.random.default_rng(3))
    f, s_x = noise.time_error_psd(np.cumsum(increments), 4e-9, segment=2 ** 14)
    band = (f > 100e3) & (f < 3e6)
    expected = constant * 1e6 / (2 * np.pi ** 2 * f[band] ** 3)
    assert np.exp(np.mean(np.log(s_x[band] / expected))) == pytest.approx(1.0, rel=0.2)
    again = noise.flicker_increments(2 ** 18, 4e-9, constant, 1e6, np.random.default_rng(3))
    assert np.array_equal(increments, again)


def test_reference_floor_per_edge():
    # sqrt(2 * 10^-15.5 * 125e6) / (2 pi 250e6) = 0.179 ps
    assert noise.reference_jitter_s(-155, 250e6) == pytest.approx(0.1790e-12, rel=1e-3)
    assert noise.reference_jitter_s(-149, 250e6) == pytest.approx(2 * 0.1790e-12, rel=1e-2)


def test_flat_spectrum_integrates_to_the_known_jitter():
    f = np.logspace(3, 9, 61)
    level = np.full(f.size, -100.0)
    expected = np.sqrt(2e-10 * (1e8 - 1e4)) / (2 * np.pi * 6e9)
    assert noise.jitter_from_dbc(f, level, 6e9) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(3.751e-12, rel=1e-3)


def test_power_law_spectrum_integrates_exactly():
    f = np.logspace(3, 9, 7)
    psd = 1e-20 / f ** 2
    assert noise.integrate(f, psd) == pytest.approx(1e-20 * (1 / 1e4 - 1 / 1e8), rel=1e-9)
    psd = 1e-20 / f
    assert noise.integrate(f, psd, 2e4, 5e7) == pytest.approx(1e-20 * np.log(5e7 / 2e4), rel=1e-9)


@pytest.mark.parametrize("f, psd", [
    ([1e3, 1e9, 1e6], [1.0, 1.0, 1.0]),
    ([1e3, 1e6, 1e9], [1.0, np.nan, 1.0]),
    ([1e3, 1e6, 1e9], [1.0, -1.0, 1.0]),
    ([1e5, 1e6, 1e9], [1.0, 1.0, 1.0]),
    ([1e3, 1e6, 5e7], [1.0, 1.0, 1.0]),
    ([1e3, 1e6], [1.0, 1.0, 1.0]),
])
def test_integration_rejects_garbled_spectra(f, psd):
    with pytest.raises(ValueError):
        noise.integrate(f, psd)


def test_split_finds_each_source_share():
    rng = np.random.default_rng(9)
    count = 2 ** 17
    first = rng.standard_normal(count)
    second = rng.standard_normal(count)
    rest = rng.standard_normal(count)
    x = 2 * first + 0.5 * np.roll(second, 1) + rest
    f, total, parts, residual = noise.split_by_source(x, {"first": first, "second": second}, 4e-9)
    assert np.mean(parts["first"]) / np.mean(total) == pytest.approx(4 / 5.25, rel=0.05)
    assert np.mean(parts["second"]) / np.mean(total) == pytest.approx(0.25 / 5.25, rel=0.15)
    assert np.mean(residual) / np.mean(total) == pytest.approx(1 / 5.25, rel=0.15)


def test_short_time_error_fails():
    with pytest.raises(ValueError):
        noise.time_error_psd(np.zeros(100), 4e-9)


def test_shaped_run_follows_a_low_pass_table():
    # a first-order low-pass of the increments with its pole at 1 MHz
    table = np.logspace(3, 10, 29)
    s_u = 1e-30 / (1 + (table / 1e6) ** 2)
    increments = noise.shaped_increments(2 ** 18, 4e-9, table, s_u, np.random.default_rng(7))
    f, s_x = noise.time_error_psd(increments, 4e-9, segment=2 ** 14)
    for low, high in ((50e3, 200e3), (4e6, 12e6)):
        band = (f > low) & (f < high)
        expected = 1e-30 / (1 + (f[band] / 1e6) ** 2)
        assert np.exp(np.mean(np.log(s_x[band] / expected))) == pytest.approx(1.0, rel=0.15)
    again = noise.shaped_increments(2 ** 18, 4e-9, table, s_u, np.random.default_rng(7))
    assert np.array_equal(increments, again)


@pytest.mark.parametrize("frequency, s_u", [
    ([1e3, 1e6], [1e-30]),
    ([1e6, 1e3], [1e-30, 1e-30]),
    ([1e3, 1e6], [1e-30, -1e-30]),
    ([1e3, 1e6], [1e-30, np.nan]),
])
def test_shaped_run_rejects_a_garbled_table(frequency, s_u):
    with pytest.raises(ValueError):
        noise.shaped_increments(1024, 4e-9, frequency, s_u, np.random.default_rng(1))
