"""trim_reg on the kit's standard cells for ngspice: Yosys's netlist written into a run folder, and
the lines that include it. Run alone, it resets and loads the register on transistors."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "rtl", "trim_reg_spice.tcl")
TRANSIENT = os.path.join(ROOT, "rtl", "trim_reg_tran.sp")

# the subcircuit's pins in order: clk rst_n load code_in[11:0] code[11:0] VDD VSS
PINS = ["clk", "rst_n", "load", *(f"code_in.{bit}" for bit in range(11, -1, -1)),
        *(f"code.{bit}" for bit in range(11, -1, -1)), "VDD", "VSS"]


def cell_library():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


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
        subprocess.run(["yosys", "-q", "-c", SCRIPT], env={**os.environ, "TRIM_REG_SPICE": path},
                       stdout=log, stderr=subprocess.STDOUT, check=True)
    with open(path) as handle:
        text = handle.read()
    if subckt_pins(text) != PINS:
        raise ValueError(f"trim_reg's pins are {subckt_pins(text)}, not {PINS}")
    if not re.search(r"^X\S*\s.*\bsg13g2_dfrbpq_\d\s*$", text, flags=re.MULTILINE):
        raise ValueError("the netlist holds no reset flip-flop")
    return [f".include {cell_library()}", f".include {path}"]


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
