"""trim_reg on the kit's standard cells for ngspice: Yosys's netlist written into a run folder, and
the lines that include it. Run alone, it resets and loads the register on transistors."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "rtl", "trim_reg_spice.tcl")
COSIM_TOP = os.path.join(ROOT, "rtl", "trim_reg_cosim.sv")
TRANSIENT = os.path.join(ROOT, "rtl", "trim_reg_tran.sp")

# the subcircuit's pins in order: clk rst_n load code_in[11:0] code[11:0] VDD VSS
PINS = ["clk", "rst_n", "load", *(f"code_in.{bit}" for bit in range(11, -1, -1)),
        *(f"code.{bit}" for bit in range(11, -1, -1)), "VDD", "VSS"]


def cell_library(view="spice"):
    """The kit's standard cells: their spice netlist, or the folder of their verilog models."""
    folder = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", view)
    return os.path.join(folder, "sg13g2_stdcell.spice") if view == "spice" else folder


def subckt_pins(text):
    """The pins of the one .SUBCKT trim_reg in a netlist; none or two raise."""
    found = re.findall(r"^\.subckt\s+trim_reg\s+(.*)$", text, flags=re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} subcircuits named trim_reg in the netlist, not one")
    return found[0].split()


def write_trim_reg(folder):
    """Synthesise trim_reg into folder/trim_reg.spice; returns the lines that include it and its cells.
    Instance: x... clk rst_n load code_in[11:0] code[11:0] vdd gnd trim_reg (MSB first)."""
    path = os.path.join(folder, "trim_reg.spice")
    with open(os.path.join(folder, "trim_reg.yosys.log"), "w") as log:
        subprocess.run(["yosys", "-q", "-c", SCRIPT], stdout=log, stderr=subprocess.STDOUT, check=True,
                       env={**os.environ, "TRIM_REG_SPICE": path, "TRIM_REG_VERILOG": os.path.join(folder, "trim_reg_gates.v")})
    with open(path) as handle:
        text = handle.read()
    if subckt_pins(text) != PINS:
        raise ValueError(f"trim_reg's pins are {subckt_pins(text)}, not {PINS}")
    if not re.search(r"^X\S*\s.*\bsg13g2_dfrbpq_\d\s*$", text, flags=re.MULTILINE):
        raise ValueError("the netlist holds no reset flip-flop")
    return [f".include {cell_library()}", f".include {path}"]


def compile_cosim(folder):
    """The gate-level trim_reg that write_trim_reg left in folder, compiled by Icarus with the kit's
    cell models under the top trim_reg_cosim; the path of the image that d_cosim loads."""
    gates = os.path.join(folder, "trim_reg_gates.v")
    if not os.path.exists(gates):
        raise FileNotFoundError(f"{gates} is missing: synthesise with write_trim_reg first")
    image = os.path.join(folder, "trim_reg_cosim.vvp")
    models = cell_library("verilog")
    with open(os.path.join(folder, "trim_reg_cosim.iverilog.log"), "w") as log:
        subprocess.run(["iverilog", "-g2012", "-s", "trim_reg_cosim", "-o", image, COSIM_TOP, gates,
                        os.path.join(models, "sg13g2_stdcell.v"), os.path.join(models, "sg13g2_udp.v")],
                       stdout=log, stderr=subprocess.STDOUT, check=True)
    return image


def cosim_lines(image, inputs, outputs, vdd, edge=100e-12):
    """trim_reg as logic in ngspice: bridges at vdd/2 from the nodes inputs (clk, rst_n, load,
    code_in[11:0]), the d_cosim instance of image, and bridges driving the nodes outputs (code[11:0])
    with a standard cell's edge."""
    if len(inputs) != 15 or len(outputs) != 12:
        raise ValueError(f"trim_reg has 15 inputs and 12 outputs, not {len(inputs)} and {len(outputs)}")
    digital_in = [f"{node}_d" for node in inputs]
    digital_out = [f"{node}_d" for node in outputs]
    return [f"atrim_in [{' '.join(inputs)}] [{' '.join(digital_in)}] trim_adc",
            f"atrim [{' '.join(digital_in)}] [{' '.join(digital_out)}] trim_cosim",
            f"atrim_out [{' '.join(digital_out)}] [{' '.join(outputs)}] trim_dac",
            f".model trim_adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
            f'.model trim_cosim d_cosim simulation="ivlng" sim_args=["{image}"]',
            f".model trim_dac dac_bridge(out_low=0 out_high={vdd:g} t_rise={edge:g} t_fall={edge:g})"]


def main():
    """The transient deck with the netlist and the corner's models included; prints its figures."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    includes = write_trim_reg(folder)
    with open(TRANSIENT) as handle:
        title, body = handle.read().split("\n", 1)
    deck = os.path.join(folder, "trim_reg_tran.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", *includes, body]))
    run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode or "error" in run.stdout.lower():
        sys.exit("the trim_reg transient failed")


if __name__ == "__main__":
    main()
