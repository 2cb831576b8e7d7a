"""Icarus co-simulation of the Whalock logic inside ngspice (d_cosim)."""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "whalock_logic.vvp"

# Verilog port order of whalock_logic. d_cosim takes the inputs and then the
# outputs in this order, each vector with its most significant bit first.
LOGIC_INPUTS = [
    ("ref_clk", 1), ("rst_n", 1), ("fast", 1), ("inwin", 1), ("early", 1),
    ("pairwin", 1), ("reg_we", 1), ("reg_addr", 3), ("reg_wdata", 8),
]
LOGIC_OUTPUTS = [
    ("reg_rdata", 8), ("band", 4), ("trim", 5), ("gain", 4), ("n", 4),
    ("bias_en", 1), ("pump_en", 1), ("preset", 1), ("park", 1), ("out_en", 1),
    ("lock", 1), ("cal_fail", 1), ("band_fail", 1), ("state", 4),
]

# reg_rdata stays inside the subcircuit
INTERNAL_OUTPUTS = {"reg_rdata"}


def bits(name, width, order):
    if width == 1:
        return [name]
    indices = range(width) if order == "lsb" else reversed(range(width))
    return [f"{name}{index}" for index in indices]


def input_ports():
    return [node for name, width in LOGIC_INPUTS for node in bits(name, width, "lsb")]


def output_ports():
    return [node for name, width in LOGIC_OUTPUTS if name not in INTERNAL_OUTPUTS
            for node in bits(name, width, "lsb")]


def subckt_ports():
    """Node names of .subckt whalock_logic_cosim, in order."""
    return input_ports() + output_ports() + ["vdd", "vss"]


def compile_logic(program=VVP, sources=None):
    """Compile the synthesisable RTL (rtl/*.sv without testbenches) for vvp."""
    if sources is None:
        sources = sorted(path for path in (ROOT / "rtl").glob("*.sv")
                         if not path.name.endswith("_tb.sv"))
    program = pathlib.Path(program)
    program.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(path) for path in sources],
                   check=True)
    return program


def logic_subckt(program, vdd, edge=100e-12, clock_to_output=300e-12):
    """SPICE text of .subckt whalock_logic_cosim around the compiled logic.

    program is the vvp file from iverilog, vdd the high level of every output
    in volts, edge the output rise and fall time and clock_to_output the delay
    that d_cosim adds to every output change.

    The shim sets every Verilog input to 0 before the flops wait on their
    edges, so rst_n held low from t = 0 resets nothing by itself. The bench
    must start rst_n high and pull it low after about 1 ns, or keep it low
    over a full ref_clk cycle.
    """
    program = pathlib.Path(program).resolve()
    if not program.is_file():
        raise FileNotFoundError(f"compiled logic {program} not found")
    if any(character in str(program) for character in ' "[]'):
        raise ValueError(f"d_cosim cannot take the path {program}")

    inputs = [node for name, width in LOGIC_INPUTS for node in bits(name, width, "msb")]
    outputs = [node for name, width in LOGIC_OUTPUTS for node in bits(name, width, "msb")]
    bridged = [node for name, width in LOGIC_OUTPUTS if name not in INTERNAL_OUTPUTS
               for node in bits(name, width, "msb")]

    def digital(nodes):
        return " ".join(f"{node}_d" for node in nodes)

    threshold = vdd / 2
    lines = [
        ".subckt whalock_logic_cosim " + " ".join(subckt_ports()),
        "",
        "* inputs",
        f"ain [{' '.join(inputs)}] [{digital(inputs)}] whalock_logic_in",
        "",
        "* logic",
        f"alogic [{digital(inputs)}] [{digital(outputs)}] whalock_logic_vvp",
        "",
        "* outputs",
        f"aout [{digital(bridged)}] [{' '.join(bridged)}] whalock_logic_out",
        "",
        # Both thresholds sit at vdd/2 to avoid an unknown band, because
        # Icarus takes a 0 to x step on ref_clk for a rising edge.
        f".model whalock_logic_in adc_bridge in_low={threshold:.6g} in_high={threshold:.6g}"
        " rise_delay=1e-12 fall_delay=1e-12",
        f".model whalock_logic_vvp d_cosim simulation=\"ivlng\" sim_args=[\"{program}\"]"
        f" delay={clock_to_output:.6g}",
        f".model whalock_logic_out dac_bridge out_low=0 out_high={vdd:.6g} out_undef={threshold:.6g}"
        f" t_rise={edge:.6g} t_fall={edge:.6g}",
        ".ends whalock_logic_cosim",
    ]
    return "\n".join(lines) + "\n"
