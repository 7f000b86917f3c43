"""trim_reg on the kit's standard cells for ngspice: Yosys's netlist written into a run folder, and
the lines that include it, or the same netlist as gate-level logic for d_cosim. Run alone, it loads,
resets and loads a set of codes into the register on transistors."""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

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


BITS = 12
PERIOD, FIRST_CODE_EDGE = 20e-9, 50e-9
ONES_AT, RESET_AT = 19e-9, 44e-9
# each bit alone high, then each complement, MSB first
CODES = [1 << bit for bit in range(BITS - 1, -1, -1)] + [~(1 << bit) & (1 << BITS) - 1 for bit in range(BITS - 1, -1, -1)]


def code_sources(codes, vdd, edge=0.2e-9):
    """code_in sources: all ones through the reset, then code k from 10 ns before its clock edge
    (FIRST_CODE_EDGE + k PERIOD) to 10 ns after it."""
    lines = []
    for bit in range(BITS - 1, -1, -1):
        points, level = [(0.0, vdd)], vdd
        for index, code in enumerate(codes):
            new = vdd if code >> bit & 1 else 0.0
            if new != level:
                start = FIRST_CODE_EDGE + (index - 0.5) * PERIOD
                points += [(start, level), (start + edge, new)]
                level = new
        lines.append(f"vi{bit} ci{bit} 0 pwl({' '.join(f'{time:.4g} {value:g}' for time, value in points)})")
    return lines


def sample_times(count):
    """When each loaded code is read: 15 ns after its clock edge, 5 ns before the next."""
    return [FIRST_CODE_EDGE + index * PERIOD + 15e-9 for index in range(count)]


def wrong_bits(levels, expected, vdd):
    """Bits of one reading (levels MSB first) that differ from expected; a level within 30% of vdd
    of the midpoint counts as wrong. A reading of the wrong width or a level that is not finite raises."""
    if len(levels) != BITS:
        raise ValueError(f"{len(levels)} levels, not {BITS}")
    if not all(math.isfinite(level) for level in levels):
        raise ValueError("a level is not finite")
    wrong = 0
    for index, level in enumerate(levels):
        want = expected >> (BITS - 1 - index) & 1
        wrong += abs(level - vdd / 2) < 0.3 * vdd or (level > vdd / 2) != want
    return wrong


def main():
    """Loads all ones, resets across a clock edge, then loads CODES, on transistors at the corner that
    signoff gives; prints the wrong bits of each step and their sum."""
    sys.path.insert(0, ROOT)
    from trim.ngspice import Session

    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    includes = write_trim_reg(folder)
    with open(TRANSIENT) as handle:
        title, body = handle.read().split("\n", 1)
    deck = os.path.join(folder, "trim_reg_tran.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", *includes,
                                *code_sources(CODES, vdd), body.replace("{vdd}", f"{vdd:g}")]))
    started = time.monotonic()
    session = Session(deck, os.path.join(folder, "trim_reg_tran.ngspice.log"))
    outputs = [f"q{bit}" for bit in range(BITS - 1, -1, -1)]
    session.command(f"save {' '.join(outputs)}")
    stop = sample_times(len(CODES))[-1] + 5e-9
    session.command(f"tran 0.1n {stop:g}")
    times = session.vector("time")
    if not times[-1] >= stop * (1 - 1e-9):
        raise SystemExit(f"the transient ended at {times[-1]:g} s, not {stop:g} s")
    waves = [session.vector(name) for name in outputs]

    def levels(at):
        return [float(np.interp(at, times, wave)) for wave in waves]

    ones = wrong_bits(levels(ONES_AT), (1 << BITS) - 1, vdd)
    reset = wrong_bits(levels(RESET_AT), 0, vdd)
    codes = [wrong_bits(levels(at), code, vdd) for at, code in zip(sample_times(len(CODES)), CODES)]
    for code, wrong in zip(CODES, codes):
        print(f"code {code:012b}: {wrong} wrong bits")
    print(f"ones_wrong_bits = {ones}")
    print(f"reset_wrong_bits = {reset}")
    print(f"code_wrong_bits = {sum(codes)}")
    print(f"wrong_bits = {ones + reset + sum(codes)}")
    print(f"ngspice time: {time.monotonic() - started:.0f} s, {len(times)} timepoints, {len(CODES)} codes")


if __name__ == "__main__":
    main()
