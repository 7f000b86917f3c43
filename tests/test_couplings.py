import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import couplings  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "couplings.spice").read_text()


def test_known_answer():
    out, n_plus, n_minus = couplings.figures(CASE)
    assert (n_plus, n_minus) == (2, 2)
    assert out["txm_cp4"] == pytest.approx(3.0)
    assert out["rfp_cmb0"] == pytest.approx(1.25)
    assert out["rfp_rmb0"] == 0.0
    assert (out["cplus_txp_min"], out["cplus_txp_max"]) == pytest.approx((0.4, 0.6))
    assert (out["cplus_txm_min"], out["cplus_txm_max"]) == pytest.approx((0.0, 0.1))
    assert (out["cminus_txm_min"], out["cminus_txm_max"]) == pytest.approx((0.45, 0.5))
    assert (out["cminus_net_min"], out["cminus_net_max"]) == pytest.approx((0.3, 0.45))
    assert out["rfp_wiring"] == pytest.approx(11.25)


def test_printed_as_name_equals_number():
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "couplings.py"),
                          str(ROOT / "tests" / "cases" / "couplings.spice")],
                         capture_output=True, text=True, check=True)
    assert "txm_cp4 = 3.000" in run.stdout.splitlines()


def test_a_missing_netlist_fails():
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "couplings.py"), "no/such.spice"],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        couplings.figures(CASE.replace("0.6f", "0.6zz"))


def test_a_netlist_without_the_named_nets_fails():
    with pytest.raises(ValueError):
        couplings.figures(CASE.replace("cp4", "cq4"))


def test_a_netlist_without_c_units_fails():
    with pytest.raises(ValueError):
        couplings.figures("\n".join(l for l in CASE.splitlines() if "cap_cmim" not in l and not l.startswith("+")))
