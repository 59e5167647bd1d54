import json
import os

import cocotb
from cocotb.triggers import Timer

from harness import HALF_PS, OUTPUTS, REF_PS

RELEASED_CYCLES = 40


def unknown_bits(dut):
    """Output bits that are neither 0 nor 1, as name[bit] strings."""
    found = []
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        width = len(text)
        found += ["%s[%d]" % (name, width - 1 - index)
                  for index, char in enumerate(text) if char not in "01"]
    return found


@cocotb.test()
async def reset_unknowns(dut):
    """Every output bit is 0 or 1 in reset with no clock running, and after release."""
    dut.rst_n.value = 0
    dut.ref_clk.value = 0
    dut.mon_clk.value = 0
    dut.up.value = 0
    dut.dn.value = 0
    dut.cfg_we.value = 0
    dut.cfg_addr.value = 3
    dut.cfg_wdata.value = 0
    await Timer(5 * REF_PS, "ps")
    in_reset = unknown_bits(dut)
    for addr in range(3):
        dut.cfg_addr.value = addr
        await Timer(100, "ps")
        text = str(dut.cfg_rdata.value)
        in_reset += ["cfg_rdata[%d] at address %d" % (7 - index, addr)
                     for index, char in enumerate(text) if char not in "01"]
    dut.cfg_addr.value = 3

    released = set()
    dut.rst_n.value = 1
    for cycle in range(RELEASED_CYCLES):
        dut.ref_clk.value = 1
        dut.mon_clk.value = 1
        await Timer(HALF_PS, "ps")
        released.update(unknown_bits(dut))
        dut.ref_clk.value = 0
        dut.mon_clk.value = 0
        dut.up.value = cycle % 2
        dut.dn.value = 1 - cycle % 2
        await Timer(HALF_PS, "ps")

    bits = sorted(set(in_reset) | released)
    report = {"reset_unknowns": len(bits), "in_reset": in_reset, "after_release": sorted(released)}
    with open(os.environ["MOISA_RESET_REPORT"], "w") as handle:
        json.dump(report, handle, indent=1)
    assert not bits, "%d unknown output bits: %s" % (len(bits), ", ".join(bits[:20]))
