import shutil
import tempfile
from pathlib import Path

import subprocess

import numpy as np
import pytest

from moisa import cosim
from moisa.logic import ACQUIRE, TRACK, Logic
from moisa.spice import ROOT, SimulationError, check_log, read_wrdata, run

VDD = 0.7
N = 22
KP = 5
KI = 4
START_BAND = 20
START_ACC = 517 * 1024 + 300
TESTBENCH = ROOT / "tests" / "cases" / "moisa_cosim_tb.sv"
PROBES = (["div_rst_n"] + ["prop%d" % bit for bit in range(6)] + ["p%d" % bit for bit in range(4)]
          + ["state%d" % bit for bit in range(3)]
          + ["coarse19", "coarse20", "fine_msb15", "fine_msb16"]
          + ["fine_lsb4", "fine_lsb5"] + ["decided%d" % bit for bit in range(13)])


@pytest.fixture
def folder():
    base = ROOT / "build" / "tests"
    base.mkdir(parents=True, exist_ok=True)
    path = Path(tempfile.mkdtemp(prefix="cosim-", dir=base))
    yield path
    shutil.rmtree(path, ignore_errors=True)


INPUTS = ["ref", "rst", "up", "dn", "mon"]


def test_output_names():
    names = cosim.output_names()
    assert len(names) == len(set(names)) == 180
    assert names[0] == "coarse0" and names[62] == "coarse62"
    assert names[63] == "fine_lsb0" and names[94] == "fine_msb0"
    assert names[125] == "prop0" and names[131] == "p0"
    assert names[135:142] == ["div_rst_n", "bias_en", "sel_ref", "force_dco", "ref_lost", "lock",
                              "start_err"]
    assert names[142:145] == ["state0", "state1", "state2"]
    assert names[145] == "acc0" and names[164] == "acc19"
    assert names[165] == "decided0" and names[177] == "decided12"
    assert names[178] == "stop" and names[179] == "bias_bypass"


def test_field_value():
    bits = [0] * cosim.OUTPUT_BITS
    bits[131:135] = [0, 1, 1, 0]
    bits[165:178] = [1] * 12 + [1]
    assert cosim.field_value(bits, "p") == 6
    assert cosim.field_value(bits, "decided") == -1
    bits[177] = 0
    assert cosim.field_value(bits, "decided") == 4095
    with pytest.raises(cosim.CosimError):
        cosim.field_value(bits, "acq_fail")


def test_bad_arguments(folder):
    with pytest.raises(cosim.CosimError):
        cosim.build(folder, NN=24)
    with pytest.raises(cosim.CosimError):
        cosim.build(folder, START_STATE=3)
    with pytest.raises(cosim.CosimError):
        cosim.spice_lines(folder / "missing.vvp", INPUTS, {"lock": "lock"}, folder)
    vvp = cosim.build(folder)
    with pytest.raises(cosim.CosimError):
        cosim.spice_lines(vvp, INPUTS[:4], {"lock": "lock"}, folder)
    with pytest.raises(cosim.CosimError):
        cosim.spice_lines(vvp, INPUTS, {"locked": "lock"}, folder)
    with pytest.raises(cosim.CosimError):
        cosim.spice_lines(vvp, INPUTS, ["x"] * 178, folder)


def test_spice_lines_order(folder):
    vvp = cosim.build(folder)
    lines = cosim.spice_lines(vvp, INPUTS, cosim.output_names(), folder)
    instance = next(line for line in lines if line.startswith("actrl_logic "))
    inputs, outputs = [group.split() for group in instance.split("[")[1:3]]
    assert inputs == ["ctrl_din4", "ctrl_din3", "ctrl_din2", "ctrl_din1", "ctrl_din0]"]
    assert outputs[0] == "ctrl_dout31" and outputs[31] == "ctrl_dout0"
    assert outputs[160] == "ctrl_dout179" and outputs[179] == "ctrl_dout160]"
    assert sum(1 for line in lines if line.startswith("actrl_") and "_dac" in line) == 180


def wrapper_log(folder, edges, **params):
    """Run the wrapper under Icarus alone; levels before the first edge, then each edge's
    inputs and outputs."""
    vvp = folder / "moisa_cosim_tb.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [cosim.WRAPPER, TESTBENCH]
    command = ["iverilog", "-g2012", "-s", "moisa_cosim_tb", "-o", str(vvp)]
    command += ["-Pmoisa_cosim_tb.%s=%d" % item for item in params.items()]
    proc = subprocess.run(command + [str(path) for path in sources],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, proc.stdout
    log = folder / "cosim_tb.log"
    proc = subprocess.run(["vvp", "-n", str(vvp), "+log=%s" % log, "+edges=%d" % edges],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, proc.stdout
    lines = log.read_text().splitlines()
    assert lines[-1] == "end"
    preset = [int(bit) for bit in reversed(lines[0].split()[1])]
    steps = []
    for inputs, outputs in zip(lines[1:-1:2], lines[2:-1:2]):
        released, lost, up, dn = map(int, inputs.split()[1:])
        steps.append((released, lost, up, dn, [int(bit) for bit in reversed(outputs.split()[1])]))
    assert len(steps) == edges
    return preset, steps


def check_edge(bits, out):
    value = lambda name: cosim.field_value(bits, name)
    assert value("coarse") == (1 << out.coarse) - 1
    assert value("fine_lsb") == (1 << (out.fine & 31)) - 1
    assert value("fine_msb") == (1 << (out.fine >> 5)) - 1
    assert value("prop") == (1 << out.prop) - 1
    for name in ("p", "div_rst_n", "bias_en", "sel_ref", "lock", "start_err", "state", "acc",
                 "decided"):
        assert value(name) == getattr(out, name), name


@pytest.mark.parametrize("state", [TRACK, ACQUIRE])
def test_wrapper_preset(folder, state):
    preset, steps = wrapper_log(folder, 80, N=N, KP=KP, KI=KI, START_STATE=state,
                                START_BAND=START_BAND, START_ACC=START_ACC)
    model = Logic.preset(state, START_BAND, START_ACC, n=N, kp=KP, ki=KI)
    check_edge(preset, model.outputs())
    assert cosim.field_value(preset, "div_rst_n") == 0
    for released, lost, up, dn, bits in steps:
        assert released and not lost
        model.set_ref_lost(lost)
        check_edge(bits, model.step(up, dn))
    assert cosim.field_value(steps[0][4], "div_rst_n") == 1


@pytest.mark.parametrize("room", [1, 2, 3])
def test_wrapper_stop(folder, room):
    """The stop output rises `room` edges after the edge that reads the kick's fourth turn of
    sign in TRACK, and stays low without STOP_REVERSALS."""
    edges = 80
    preset, steps = wrapper_log(folder, edges, N=N, KP=KP, KI=KI, START_STATE=TRACK,
                                START_BAND=START_BAND, START_ACC=START_ACC,
                                STOP_REVERSALS=4, STOP_ROOM=room)
    assert cosim.field_value(preset, "stop") == 0
    value = lambda bits, name: cosim.field_value(bits, name)
    turns, last, stop_edge, fourth = 0, None, None, None
    for edge in range(1, edges):
        before = steps[edge - 1][4]
        if value(before, "state") != TRACK:
            continue
        kick = value(before, "decided") - (value(before, "acc") & 1023)
        if turns >= 4:
            if stop_edge is None and edge - fourth >= room:
                stop_edge = edge
        elif kick != 0:
            if last is not None and (kick < 0) != last:
                turns += 1
                fourth = edge
            last = kick < 0
    assert stop_edge is not None and stop_edge < edges - 5
    stops = [value(bits, "stop") for _, _, _, _, bits in steps]
    assert stops == [int(edge >= stop_edge) for edge in range(edges)]

    _, quiet = wrapper_log(folder, 40, N=N, KP=KP, KI=KI, START_STATE=TRACK,
                           START_BAND=START_BAND, START_ACC=START_ACC)
    assert not any(value(bits, "stop") for _, _, _, _, bits in quiet)


def test_wrapper_from_reset(folder):
    preset, steps = wrapper_log(folder, 120, N=N, KP=1, KI=0)
    model = Logic()
    check_edge(preset, model.outputs())
    model.write(1, 0 << 4 | 1)
    model.write(0, N)
    active = [step for step in steps if step[0]]
    assert len(steps) - len(active) == 2
    for released, lost, up, dn, bits in active:
        model.set_ref_lost(lost)
        check_edge(bits, model.step(up, dn))
    assert model.read(0) == N and model.read(1) == 4 << 4 | 3
    assert model.state not in (0, 1) and not model.ref_lost


def level(time, wave, at):
    return np.interp(at, time, wave) > VDD / 2


def smoke_deck(vvp, run_folder):
    lines = cosim.spice_lines(vvp, ["ref_clk", "rst_n", "up", "dn", "mon_clk"],
                              {name: name for name in PROBES}, run_folder, vdd_param="vdd")
    return "\n".join([
        "moisa logic co-simulation smoke test",
        ".param vdd=%g" % VDD,
        "vsupply vdd 0 {vdd}",
        "vref ref_clk 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)",
        "vrst rst_n 0 0",
        "vmon mon_clk 0 0",
        "vup up 0 {vdd}",
        "vdn dn 0 0",
        *lines,
        ".control",
        "set num_threads=1",
        "tran 1p 30n",
        "wrdata waves.txt " + " ".join("v(%s)" % name for name in PROBES),
        "echo moisa-done",
        ".endc",
        ".end",
        "",
    ])


def build_smoke(folder):
    return cosim.build(folder / "rtl", N=N, KP=KP, KI=KI, START_STATE=TRACK,
                       START_BAND=START_BAND, START_ACC=START_ACC)


def test_relative_path_with_capitals_is_refused(folder):
    vvp = cosim.build(folder / "Logic")
    with pytest.raises(cosim.CosimError):
        cosim.spice_lines(vvp, INPUTS, {"lock": "lock"}, folder / "run")


@pytest.mark.parametrize("case", ["cosim_unopened.log", "cosim_port_counts.log"])
def test_a_log_without_the_logic_fails(case):
    log = (ROOT / "tests" / "cases" / case).read_text()
    assert "moisa-done" in log
    with pytest.raises(SimulationError, match="without its co-simulated logic"):
        check_log(log, 0, "smoke.sp")
    check_log(log.replace("Unable to open", "Opened").replace("mismatched", "matched"), 0, "smoke.sp")


@pytest.fixture(params=["cosim-", "Cosim-Capitals-"])
def smoke_folder(request):
    base = ROOT / "build" / "tests"
    base.mkdir(parents=True, exist_ok=True)
    path = Path(tempfile.mkdtemp(prefix=request.param, dir=base))
    yield path
    shutil.rmtree(path, ignore_errors=True)


def test_smoke(smoke_folder):
    folder = smoke_folder
    vvp = build_smoke(folder)
    folder = folder / "run"
    folder.mkdir()
    deck = smoke_deck(vvp, folder)
    run(deck, folder, "smoke", outputs=["waves.txt"])
    time, waves = read_wrdata(folder / "waves.txt", len(PROBES))
    wave = dict(zip(PROBES, waves))
    assert time[-1] > 29.9e-9

    def levels(name, width, at):
        return [level(time, wave["%s%d" % (name, bit)], at) for bit in range(width)]

    def number(name, width, at):
        return sum(bit << k for k, bit in enumerate(levels(name, width, at)))

    # preset levels at the operating point, divider released by the edge at 1 ns
    assert not level(time, wave["div_rst_n"], 0.9e-9)
    assert level(time, wave["div_rst_n"], 1.2e-9)
    rise = time[np.argmax(wave["div_rst_n"] > VDD / 2)]
    assert 1.01e-9 < rise < 1.1e-9
    assert level(time, wave["coarse19"], 0.5e-9) and not level(time, wave["coarse20"], 0.5e-9)
    assert level(time, wave["fine_msb15"], 0.5e-9) and not level(time, wave["fine_msb16"], 0.5e-9)
    assert level(time, wave["fine_lsb4"], 0.5e-9) and not level(time, wave["fine_lsb5"], 0.5e-9)
    assert number("p", 4, 0.5e-9) == N - 16

    # every edge after the first samples up, as the port does
    model = Logic.preset(TRACK, START_BAND, START_ACC, n=N, kp=KP, ki=KI)
    for edge in range(7):
        out = model.step(1, 0)
        at = 1.2e-9 + 4e-9 * edge
        assert number("state", 3, at) == TRACK
        assert sum(levels("prop", 6, at)) == out.prop
        decided = number("decided", 13, at)
        assert decided - (decided >> 12 << 13) == out.decided
    assert out.decided < 0 and out.kick < 0
