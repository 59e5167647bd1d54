import pytest

from moisa import dco, fold
from moisa.spice import ROOT

NETLIST = (ROOT / "spice" / "dco.sp").read_text()


def test_moving_ports_cover_the_fine_range_and_the_proportional_bank():
    ports = fold.moving_ports(423, 429)
    assert ports == sorted(["fine_lsb%d" % k for k in range(7, 13)] + ["prop%d" % k for k in range(6)])
    across = fold.moving_ports(446, 449)
    assert "fine_msb13" in across and all("fine_lsb%d" % k in across for k in range(31))


def test_folding_keeps_every_unit_and_its_wire_load():
    levels = dco.code_levels(30, 426)
    text, folded, written = fold.folded(NETLIST, levels, fold.moving_ports(423, 429))
    assert folded + written == dco.COARSE_UNITS + 2 * dco.FINE_UNITS + dco.PROP_UNITS
    assert written == 12
    units = {"dco_coarse": 0, "lsb": 0, "msb": 0}
    nets = 0
    for line in text.splitlines():
        call = fold.unit_call(line)
        if call:
            name, code, ring, cell, count, wires = call
            key = cell if cell == "dco_coarse" else ("msb" if count % 32 == 0 else "lsb")
            units[key] += count
            nets += wires
    assert units == {"dco_coarse": 63, "lsb": 31 + 6, "msb": 31 * 32}
    assert nets == 63 + 31 + 31 + 6
    assert fold.device_count(NETLIST + text, fold.FOLDED) < fold.device_count(NETLIST, "dco") / 4


def test_folded_groups_are_alike_and_held_at_their_level():
    levels = dco.code_levels(30, 426)
    text, _, _ = fold.folded(NETLIST, levels, fold.moving_ports(423, 429))
    groups = [fold.unit_call(line) for line in text.splitlines() if line.startswith("Xfold")]
    for name, code, ring, cell, count, wires in groups:
        if cell == "dco_fine" and count % 32 == 0 and count != wires:
            assert count == 32 * wires
        elif cell == "dco_fine":
            assert count == wires
    held_on = {code for _, code, _, _, _, _ in groups if levels[code]}
    assert "coarse0" in held_on and "fine_msb0" in held_on
    assert not any(levels[code] for _, code, _, _, _, _ in groups if code not in held_on)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Xlsb5 vdd vss fine_lsb5", "Xlsb5 vdd vss fine_lsb4"),
    lambda text: text.replace("Xlsb5 vdd vss fine_lsb5 ring2 dco_fine", "Xlsb5 vdd vss fine_lsb5 dco_fine"),
    lambda text: text.replace("Xprop0 vdd vss prop0 ring2 dco_fine", "Xprop0 vdd vss prop0 ring2 dco_fine size=2"),
    lambda text: text.replace(".subckt dco vdd", ".subckt dcox vdd"),
    lambda text: text.replace("Xcoarse7 vdd vss coarse7 ring1 dco_coarse", ""),
])
def test_folding_refuses_a_garbled_netlist(change):
    with pytest.raises(ValueError):
        fold.folded(change(NETLIST), dco.code_levels(30, 426), fold.moving_ports(423, 429))


def test_folding_refuses_bad_ranges_and_ports():
    with pytest.raises(ValueError):
        fold.moving_ports(430, 420)
    with pytest.raises(ValueError):
        fold.folded(NETLIST, dco.code_levels(30, 426), ["osc_out"])
    levels = dco.code_levels(30, 426)
    del levels["coarse40"]
    with pytest.raises(ValueError):
        fold.folded(NETLIST, levels, fold.moving_ports(423, 429))
