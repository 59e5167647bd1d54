import os
import subprocess
from pathlib import Path

from moisa.logic import ACQUIRE, TRACK
from moisa.spice import ROOT

RTL = ROOT / "rtl"
WRAPPER = RTL / "sim" / "moisa_cosim.sv"
TOP = "moisa_cosim"
# START_STATE is 0 for a start from reset, or ACQUIRE (5) or TRACK (6) for a preset loop,
# whose accumulator START_ACC carries 10 fractional bits.
# SETTLE_FINE, when given, is the fine code held before the first reference edge.
# STOP_REVERSALS, when given, raises the stop output STOP_ROOM reference edges after the kick's
# sign in TRACK has turned that many times.
PARAMETERS = ("N", "KP", "KI", "START_STATE", "START_BAND", "START_ACC", "SETTLE_FINE",
              "STOP_REVERSALS", "STOP_ROOM")

# dout fields from bit 0 upwards; state, acc, decided and stop are for the benches
FIELDS = (
    ("coarse", 63),
    ("fine_lsb", 31),
    ("fine_msb", 31),
    ("prop", 6),
    ("p", 4),
    ("div_rst_n", 1),
    ("bias_en", 1),
    ("sel_ref", 1),
    ("force_dco", 1),
    ("ref_lost", 1),
    ("lock", 1),
    ("start_err", 1),
    ("state", 3),
    ("acc", 20),
    ("decided", 13),
    ("stop", 1),
    ("bias_bypass", 1),
)
INPUTS = ("ref_clk", "rst_n", "up", "dn", "mon_clk")
OUTPUT_BITS = sum(width for _, width in FIELDS)

# widths of the output ports of moisa_cosim in declaration order (dout0 holds dout[31:0])
PORT_WIDTHS = (32, 32, 32, 32, 32, 20)


class CosimError(RuntimeError):
    pass


def output_names():
    """Standard analog net names, indexed by dout bit."""
    names = []
    for field, width in FIELDS:
        if width == 1:
            names.append(field)
        else:
            names.extend("%s%d" % (field, bit) for bit in range(width))
    return names


def field_value(bits, name):
    """Integer value of one dout field from a list of 0/1 levels indexed by dout bit;
    decided comes back signed."""
    low = 0
    for field, width in FIELDS:
        if field == name:
            value = sum(int(level) << k for k, level in enumerate(bits[low:low + width]))
            if name == "decided" and value >= 1 << (width - 1):
                value -= 1 << width
            return value
        low += width
    raise CosimError("unknown field %s" % name)


def build(folder, **params):
    """Compile rtl/*.sv and the wrapper with Icarus into folder/moisa_cosim.vvp."""
    unknown = sorted(set(params) - set(PARAMETERS))
    if unknown:
        raise CosimError("unknown parameter %s of %s" % (", ".join(unknown), TOP))
    if params.get("START_STATE", 0) not in (0, ACQUIRE, TRACK):
        raise CosimError("START_STATE must be 0, ACQUIRE or TRACK")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / (TOP + ".vvp")
    vvp.unlink(missing_ok=True)

    sources = sorted(RTL.glob("*.sv"))
    if not sources or not WRAPPER.is_file():
        raise CosimError("no sources in %s" % RTL)
    sources.append(WRAPPER)
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(vvp)]
    for name, value in params.items():
        command += ["-P", "%s.%s=%d" % (TOP, name, int(value))]
    command += [str(source) for source in sources]

    proc = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / (TOP + ".build.log")).write_text(" ".join(command) + "\n" + proc.stdout)
    if proc.returncode != 0 or "error" in proc.stdout.lower() or not vvp.is_file():
        raise CosimError("iverilog failed (exit %d): %s" % (proc.returncode, proc.stdout.strip()))
    return vvp


def _output_map(outputs):
    if isinstance(outputs, dict):
        names = output_names()
        unknown = sorted(set(outputs) - set(names))
        if unknown:
            raise CosimError("unknown output %s" % ", ".join(unknown))
        return [outputs.get(name) for name in names]
    outputs = list(outputs)
    if len(outputs) != OUTPUT_BITS:
        raise CosimError("%d output nets given, %d needed" % (len(outputs), OUTPUT_BITS))
    return outputs


def spice_lines(vvp, inputs, outputs, run_folder, vdd_param="vdd", prefix="ctrl",
                bridge_delay=1e-12, clock_to_output=30e-12, edge=10e-12, undefined=None):
    """XSPICE lines that place the co-simulated controller between analog nets.

    ngspice lowercases the model line, so the compiled logic is named by its path relative
    to run_folder, where ngspice runs, and a relative path with a capital letter is refused.

    inputs names the five analog nets in din order (ref_clk, rst_n, up, dn, mon_clk). outputs
    is a list of 179 nets indexed by dout bit, or a dict keyed by output_names(); a missing or
    None entry leaves that bit without a dac_bridge. undefined gives the level of an output
    that the logic has not set yet, such as at the operating point: half the supply by
    default, or a dict of dout names that start high (every other output starts low).
    """
    inputs = list(inputs)
    if len(inputs) != len(INPUTS):
        raise CosimError("%d input nets given, %d needed" % (len(inputs), len(INPUTS)))
    nets = _output_map(outputs)
    vvp = Path(vvp).resolve()
    if not vvp.is_file():
        raise CosimError("no compiled controller at %s" % vvp)
    relative = os.path.relpath(vvp, Path(run_folder).resolve())
    if relative != relative.lower() or '"' in relative:
        raise CosimError("ngspice cannot open the logic at %s from %s" % (relative, run_folder))

    lines = [
        ".model %s_adc adc_bridge(in_low={%s/2} in_high={%s/2} rise_delay=%g fall_delay=%g)"
        % (prefix, vdd_param, vdd_param, bridge_delay, bridge_delay),
        ".model %s_dac dac_bridge(out_low=0 out_high={%s} out_undef={%s/2} t_rise=%g t_fall=%g)"
        % (prefix, vdd_param, vdd_param, edge, edge),
        ".model %s_dac_low dac_bridge(out_low=0 out_high={%s} out_undef=0 t_rise=%g t_fall=%g)"
        % (prefix, vdd_param, edge, edge),
        ".model %s_dac_high dac_bridge(out_low=0 out_high={%s} out_undef={%s} t_rise=%g t_fall=%g)"
        % (prefix, vdd_param, vdd_param, edge, edge),
        ".model %s_logic d_cosim(simulation=\"ivlng\" sim_args=[\"%s\"] delay=%g)"
        % (prefix, relative, clock_to_output),
    ]

    digital_in = ["%s_din%d" % (prefix, bit) for bit in range(len(INPUTS))]
    for name, net, node in zip(INPUTS, inputs, digital_in):
        lines.append("a%s_%s [%s] [%s] %s_adc" % (prefix, name, net, node, prefix))

    # The bridge takes every port most significant bit first.
    order_in = list(reversed(digital_in))
    order_out = []
    low = 0
    for width in PORT_WIDTHS:
        order_out += ["%s_dout%d" % (prefix, bit) for bit in range(low + width - 1, low - 1, -1)]
        low += width
    lines.append("a%s_logic [%s] [%s] %s_logic"
                 % (prefix, " ".join(order_in), " ".join(order_out), prefix))

    names = output_names()
    if undefined is not None:
        unknown = sorted(set(undefined) - set(names))
        if unknown:
            raise CosimError("unknown output %s" % ", ".join(unknown))
    for bit, net in enumerate(nets):
        if net is None:
            continue
        model = "%s_dac" % prefix
        if undefined is not None:
            model += "_high" if undefined.get(names[bit]) else "_low"
        lines.append("a%s_%s [%s_dout%d] [%s] %s"
                     % (prefix, names[bit], prefix, bit, net, model))
    return lines
