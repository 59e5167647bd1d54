import math

import pytest

from benches import kick
from moisa import dco
from moisa.model import BANDS, check_parameters

ENV = {"name": "tt", "vdd": 0.7, "temp": 25.0}


def units(lsb_fs=8.0, prop=0.97, fine=500.0):
    return {"lsb_fs": lsb_fs, "prop_to_lsb": prop, "fine_exact": fine}


def test_band_rows_follow_the_measured_lsb():
    params = kick.parameters(ENV, units(), n=24)
    start, end = params["band_period_s"][0]
    assert start == pytest.approx(4e-9 / 24 - 511.5 * 8e-15, rel=1e-12)
    assert end - start == pytest.approx(dco.FINE_MAX * 8e-15, rel=1e-12)
    assert len(params["band_period_s"]) == BANDS
    assert params["prop_to_lsb"] == 0.97
    checked = check_parameters(params)
    assert checked["detector_hysteresis_s"] == 0.0


def test_a_larger_unit_reaches_the_model():
    small = kick.parameters(ENV, units(prop=1.0))
    large = kick.parameters(ENV, units(prop=32.0))
    assert large["prop_to_lsb"] == 32 * small["prop_to_lsb"]


@pytest.mark.parametrize("bad", [units(lsb_fs=-8.0), units(lsb_fs=math.nan), units(prop=0.0),
                                 units(prop=math.inf), units(lsb_fs=1e9)])
def test_garbled_units_fail(bad):
    with pytest.raises(ValueError):
        kick.parameters(ENV, bad)


def test_missing_unit_fails():
    with pytest.raises(KeyError):
        kick.parameters(ENV, {"lsb_fs": 8.0, "fine_exact": 500.0})


def test_the_target_sits_mid_band_whatever_the_code():
    assert kick.parameters(ENV, units(fine=100.0)) == kick.parameters(ENV, units(fine=1000.0))
