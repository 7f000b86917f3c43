import pathlib

import numpy as np
import pytest

import frontend
from trim.ngspice import Session

ROOT = pathlib.Path(__file__).resolve().parent.parent
FINGERS = (ROOT / "tests" / "cases" / "fingers.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "xX"]


def test_parallel_fingers_become_one_device_each():
    merged, before, after = frontend.merge_fingers(FINGERS)
    assert (before, after) == (7, 5)
    rows = devices(merged)
    switch = [row for row in rows if "rfp" in row[1:5]]
    assert len(switch) == 1 and "m=2" in switch[0]
    assert switch[0][1:4] == ["inner", "g", "rfp"] and "ad=0.76p" in switch[0] and "as=1.36p" in switch[0]
    assert sum("m=2" in row for row in rows) == 2
    assert sorted(row[0] for row in rows if "m=2" not in row) == ["X4", "X5", "X6"]


def test_lines_outside_the_devices_are_kept():
    merged, _, _ = frontend.merge_fingers(FINGERS)
    assert "C0 rfp gnd 1.5f" in merged and merged.count(".ends pair") == 1


def test_an_unparsed_device_line_is_left_alone():
    text = FINGERS.replace("pre_layout=0\nX3", "pre_layout=0 $ note\nX3", 1)
    merged, before, after = frontend.merge_fingers(text)
    assert (before, after) == (6, 5) and "$ note" in merged


def test_a_continued_device_line_stays_with_its_continuation():
    text = FINGERS.replace("pre_layout=0\nX3", "\n+ pre_layout=0\nX3", 1)
    merged, before, after = frontend.merge_fingers(text)
    assert (before, after) == (6, 5)
    assert "X0 inner g rfp gnd sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u \n+ pre_layout=0" in merged


DECK = """* fingers against their merged device, side by side
.lib {models}/cornerMOSlv.lib mos_tt
{fingers}
{merged}
{sides}
.end
"""

SIDE = """vdd{n} vdd{n} 0 1.2
vg{n} g{n} 0 1.2
vgb{n} gb{n} 0 0
vin{n} inner{n} 0 dc 0.3 ac 1
vr{n} rfp{n} 0 dc 0.6
x{n} vdd{n} 0 rfp{n} inner{n} g{n} gb{n} out{n} {cell}
rl{n} out{n} 0 10k
"""


@pytest.fixture(scope="module")
def side_by_side(tmp_path_factory):
    """One ngspice session for the module: the kit's models load once a process."""
    models = pathlib.Path(frontend.os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    merged = frontend.merge_fingers(FINGERS)[0].replace(".subckt pair ", ".subckt pair_merged ").replace(".ends pair", ".ends pair_merged")
    path = tmp_path_factory.mktemp("fingers") / "fingers.sp"
    path.write_text(DECK.format(models=models, fingers=FINGERS, merged=merged,
                                sides=SIDE.format(n=1, cell="pair") + SIDE.format(n=2, cell="pair_merged")))
    return Session(path)


@pytest.mark.parametrize("frequency", [1e6, 1.1e9])
def test_the_merged_netlist_simulates_the_same_currents(side_by_side, frequency):
    session = side_by_side
    session.command(f"ac lin 1 {frequency:g} {frequency:g}")
    current, merged_current = (complex(session.vector(f"i(vin{n})")[0]) for n in (1, 2))
    out, merged_out = (complex(session.vector(f"out{n}")[0]) for n in (1, 2))
    session.command("destroy all")
    assert abs(current) > 1e-4
    assert np.isclose(merged_current, current, rtol=1e-9, atol=0)
    assert np.isclose(merged_out, out, rtol=1e-9, atol=1e-15)
