import importlib.util
import json

import pytest

from conftest import ROOT


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow/flow.py", "flow_bench")
CASES = ROOT / "tests" / "cases"
REPORT = (CASES / "sta_trim_reg_slow.txt").read_text()


def test_slacks_of_a_known_report():
    assert flow.slacks(REPORT) == (pytest.approx(15.0713), pytest.approx(0.4764))


def test_slacks_in_picoseconds_and_negative():
    text = (REPORT.replace(" time 1ns", " time 1ps")
            .replace("worst slack max 15.0713", "worst slack max -250.5")
            .replace("worst slack min 0.4764", "worst slack min 476.4"))
    assert flow.slacks(text) == (pytest.approx(-0.2505), pytest.approx(0.4764))


def test_setup_and_hold_are_not_swapped():
    text = REPORT.replace("worst slack max 15.0713", "worst slack max 0.4764").replace(
        "worst slack min 0.4764", "worst slack min 15.0713")
    assert flow.slacks(text) == (pytest.approx(0.4764), pytest.approx(15.0713))


@pytest.mark.parametrize("case", ["empty", "no unit", "no hold", "two setups", "infinite", "unconstrained",
                                  "no check_setup", "truncated number"])
def test_a_garbled_report_raises(case):
    text = {
        "empty": "",
        "no unit": REPORT.replace(" time 1ns\n", ""),
        "no hold": REPORT.replace("worst slack min 0.4764\n", ""),
        "two setups": REPORT + "worst slack max 3.0\n",
        "infinite": REPORT.replace("worst slack min 0.4764", "worst slack min INF"),
        "unconstrained": REPORT.replace("check_setup end", "Warning: There is 1 unconstrained endpoint.\ncheck_setup end"),
        "no check_setup": REPORT.replace("check_setup begin\n", ""),
        "truncated number": REPORT.replace("worst slack max 15.0713", "worst slack max 15."),
    }[case]
    with pytest.raises((ValueError, KeyError)):
        flow.slacks(text)


def test_route_violations_of_known_metrics():
    text = (CASES / "route_metrics.json").read_text()
    assert flow.route_violations(text) == 0
    metrics = json.loads(text)
    metrics["detailedroute__route__drc_errors"] = 3
    assert flow.route_violations(json.dumps(metrics)) == 3


@pytest.mark.parametrize("text", ["", "{", "{}", '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": "0"}', '{"detailedroute__route__drc_errors": 0.5}'])
def test_garbled_route_metrics_raise(text):
    with pytest.raises((ValueError, KeyError)):
        flow.route_violations(text)
