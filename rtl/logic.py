"""logic: trim_reg's reset test and its self-check in Icarus; prints failures and reset_unknowns."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", name) for name in ("trim_reg.sv", "trim_reg_tb.sv")]
FIGURES = ("checks", "reset_unknowns", "failures")


def figures(text):
    """The bench's `name = number` lines; a figure missing, repeated or not a whole number raises."""
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name in FIGURES:
            if name in found:
                raise ValueError(f"{name} printed twice")
            found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the bench printed no {', '.join(missing)}")
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    image = os.path.join(folder, "trim_reg_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, *SOURCES], check=True)
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode:
        sys.exit(f"vvp exited with {run.returncode}")
    figures(run.stdout)


if __name__ == "__main__":
    main()
