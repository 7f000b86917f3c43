"""make trim CORNER=...: the search on the transistors at one corner, for -10 dBm of leakage at one phase."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from frontend import open_front_end, trim_at_phases  # noqa: E402


def main():
    parser = argparse.ArgumentParser(prog="python3 -m trim")
    parser.add_argument("--phase", type=float, default=45.0, help="leakage EMF phase against the replica, degrees")
    parser.add_argument("--leakage-dbm", type=float, default=-10.0, help="available leakage power at the antenna")
    arguments = parser.parse_args()

    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (arguments.leakage_dbm / 10))
    session, target = open_front_end("trim")
    (_, tx, result), = trim_at_phases(session, target, emf, (arguments.phase,))
    target.set_sources(tx=tx, replica=False)
    off = target.reading(result.code)
    print(f"corner {os.environ.get('SIGNOFF_CORNER')}: leakage {arguments.leakage_dbm:g} dBm at {arguments.phase:g} deg")
    for axis, value in zip("RC", result.code):
        print(f"{axis} code {abs(value)}, sign {'-' if value < 0 else '+'} ({axis.lower()}_s = {int(value < 0)})")
    print(f"residual {result.residual * 1e6:.3f} uA at the LNTA output, {20 * math.log10(off / result.residual):.2f} dB "
          f"below the same code with the replica off, after {result.readings} readings")
    for other, value in sorted(result.neighbours.items()):
        print(f"  neighbour R {other[0]:+d} C {other[1]:+d}: {value * 1e6:.3f} uA")
    print(f"r_code = {result.code[0]}")
    print(f"c_code = {result.code[1]}")
    print(f"residual_ua = {result.residual * 1e6:.4f}")


if __name__ == "__main__":
    main()
