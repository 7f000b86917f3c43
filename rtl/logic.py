"""logic: trim_reg in Icarus around the real-number model. Reset from an unknown start and every code
to the canceller's pins; then a seeded set of codes loaded through trim_reg into the model, whose
residual must equal that of a second model driven with the same code. The model's parameters come
from the model bench's block simulations at signoff's corner, made here in this bench's run folder.
Prints failures and reset_unknowns."""

import cmath
import importlib.util
import inspect
import math
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
for place in (ROOT, ROOT / "benches"):
    if str(place) not in sys.path:
        sys.path.insert(0, str(place))

from trim.cases import LEAKAGE_EMF_10DBM  # noqa: E402
from trim.model_target import PARAMETERS, SOURCES as MODEL_SOURCES, read_parameters  # noqa: E402
from trim.search import trim  # noqa: E402

TRIM_REG = ROOT / "rtl" / "trim_reg.sv"
SOURCES = [ROOT / "rtl" / "trim_reg_tb.sv"] + [ROOT / "model" / name for name in MODEL_SOURCES]
FIGURES = ("checks", "model_checks", "model_mismatches", "reset_unknowns", "failures")
LEAKAGE_PHASE_DEG = 45.0
BACKOFF_DB = inspect.signature(trim).parameters["backoff_db"].default  # the search's own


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


def plusargs(parameters, leakage, tx_level):
    """vvp's +name=value for every parameter of the model, the leakage EMF and the TX level; repr keeps
    each double exact. A parameter missing, unknown or not finite raises."""
    unknown = sorted(set(parameters) - set(PARAMETERS))
    missing = [name for name in PARAMETERS if name not in parameters]
    if unknown or missing:
        raise ValueError(f"model parameters: unknown {unknown}, missing {missing}")
    values = {name: float(parameters[name]) for name in PARAMETERS}
    values.update(e_leak_re=complex(leakage).real, e_leak_im=complex(leakage).imag, tx_level=tx_level)
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"model parameters not finite: {', '.join(bad)}")
    return [f"+{name}={value!r}" for name, value in values.items()] + [f"+parameter_count={len(PARAMETERS)}"]


def simulate(folder, arguments, register=TRIM_REG):
    """Compile trim_reg, its bench and the model, run it with arguments; its printout. vvp's exit code
    (a $fatal) raises."""
    image = pathlib.Path(folder) / "trim_reg_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(register),
                    *map(str, SOURCES)], check=True)
    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode:
        raise RuntimeError(f"vvp exited with {run.returncode}")
    return run.stdout


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set: run this bench through signoff")
    path, _ = model_bench().block_parameters("logic")
    leakage = LEAKAGE_EMF_10DBM * cmath.exp(1j * math.radians(LEAKAGE_PHASE_DEG))
    print(f"leakage EMF {LEAKAGE_EMF_10DBM:g} V peak at {LEAKAGE_PHASE_DEG:g} deg, TX backed off {BACKOFF_DB:g} dB")
    figures(simulate(folder, plusargs(read_parameters(path), leakage, 10 ** (-BACKOFF_DB / 20))))


if __name__ == "__main__":
    main()
