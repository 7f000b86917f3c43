import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# each case in a process of its own: libvvp runs once in a process, and an ngspice session
# holding d_cosim may not share it
SCRIPT = """
import importlib.util, os, pathlib, sys
sys.path[:0] = [{root!r}, {benches!r}]
spec = importlib.util.spec_from_file_location("rx_bench", {rx!r})
rx = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rx)
from rtl.netlist import compile_cosim, write_trim_reg
from trim.ngspice import Session

mode, code = {mode!r}, (5, -3)
write_trim_reg(".")
image = compile_cosim(".") if mode != "missing" else os.path.abspath("nothere.vvp")
pathlib.Path("deck.sp").write_text("\\n".join(["* trim_reg alone", "vdd vdd 0 1.2", *rx.register_lines(code, 1.2, image),
                                          *(f"c{{pin}} {{pin}} 0 10f" for pin in rx.CODE_PINS), ".end", ""]))
os.dup2(os.open("stderr.log", os.O_WRONLY | os.O_CREAT | os.O_TRUNC), 2)
session = Session("deck.sp")
session.command("set xtrtol=7")
if mode == "twice":
    session.command("tran 10p 1n")
print("loaded", rx.start_register(session, "stderr.log", code, 1.2, image, until=5e-9), flush=True)
"""


def run(mode, folder):
    script = SCRIPT.format(root=str(ROOT), benches=str(ROOT / "benches"), rx=str(ROOT / "benches" / "rx.py"), mode=mode)
    return subprocess.run([sys.executable, "-c", script], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)


def test_the_register_loads_its_code_before_the_run_goes_on(tmp_path):
    result = run("good", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr + (tmp_path / "stderr.log").read_text()
    assert "loaded (5, -3)" in result.stdout


@pytest.mark.parametrize("mode, complaint", [("missing", "cannot be read"), ("twice", "already run in this process")])
def test_a_register_that_cannot_load_stops_the_bench(tmp_path, mode, complaint):
    result = run(mode, tmp_path)
    assert result.returncode != 0
    assert "loaded" not in result.stdout
    assert complaint in (tmp_path / "stderr.log").read_text()
