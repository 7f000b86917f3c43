"""flow: trim_reg through the kit's stock OpenROAD flow in $SIGNOFF_DIR, then OpenSTA on the routed
block with the slow and with the fast Liberty, each loaded alone; prints violations and slacks."""

import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HERE = os.path.join(ROOT, "flow")
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TIME_UNITS = {"ps": 1e-3, "ns": 1.0}


def route_violations(text):
    """Violations left by the detailed router, from its metrics; a missing or odd count raises."""
    count = json.loads(text)["detailedroute__route__drc_errors"]
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"route violations {count!r} is not a count")
    return count


def one(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of {what} in the timing report, not one")
    return found[0]


def slacks(text):
    """Worst setup and hold slack in ns from one OpenSTA report of sta.tcl; a report without its
    time unit, with a complaint from check_setup, or without one finite slack of each kind raises."""
    scale = TIME_UNITS[one(r"^\s*time\s+1(ps|ns)\s*$", text, "time unit")]
    checks = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, flags=re.MULTILINE | re.DOTALL)
    if checks is None:
        raise ValueError("the timing report has no check_setup section")
    if checks[1].strip():
        raise ValueError(f"check_setup: {checks[1].strip()}")
    number = r"(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?|-?INF)"
    setup = float(one(rf"^worst slack max {number}\s*$", text, "worst setup slack")) * scale
    hold = float(one(rf"^worst slack min {number}\s*$", text, "worst hold slack")) * scale
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise ValueError("a slack is infinite: no path was timed")
    return setup, hold


def main():
    work = os.path.join(os.environ["SIGNOFF_DIR"], "orfs")
    results = os.path.join(work, "results", "ihp-sg13g2", "trim_reg", "base")
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "orfs.log"), "w") as log:
        subprocess.run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={HERE}/config.mk",
                        f"WORK_HOME={work}", "NUM_CORES=2", "finish"], stdout=log, stderr=subprocess.STDOUT, check=True)
    with open(os.path.join(work, "logs", "ihp-sg13g2", "trim_reg", "base", "5_2_route.json")) as handle:
        print(f"route_violations = {route_violations(handle.read())}")
    liberty = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
    for corner, name in CORNERS.items():
        env = {**os.environ, "LIBERTY": os.path.join(liberty, name), "NETLIST": os.path.join(results, "6_final.v"),
               "SPEF": os.path.join(results, "6_final.spef"), "SDC": os.path.join(HERE, "trim_reg.sdc")}
        run = subprocess.run(["sta", "-no_splash", "-exit", os.path.join(HERE, "sta.tcl")], env=env,
                             capture_output=True, text=True, check=True)
        with open(os.path.join(os.environ["SIGNOFF_DIR"], f"sta_{corner}.log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        setup, hold = slacks(run.stdout)
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    sys.exit(main())
