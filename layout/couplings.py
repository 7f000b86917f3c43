"""the extracted canceller's couplings that the layout review names, in fF, from a flat extracted netlist

    python3 layout/couplings.py build/signoff/canceller/netlists/canceller.spice
"""
import re
import sys
from collections import defaultdict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text):
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"not a capacitance: {text!r}")
    unit = m.group(2).lower()[:1]
    if unit and unit not in SCALE:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * SCALE.get(unit, 1.0)


def read(text):
    """wiring capacitance by net pair (fF), the nets, and the C units' branch nodes (TX+, TX-)"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    pairs, nets, plus, minus = defaultdict(float), set(), [], []
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "cC":
            if len(words) < 4:
                raise ValueError(f"short capacitor line: {line!r}")
            a, b = words[1], words[2]
            nets.update((a, b))
            pairs[frozenset((a, b))] += value(words[3]) * 1e15
        elif words[0][0] in "xX":
            pins = [w for w in words[1:] if "=" not in w]
            nets.update(pins[:-1])
            # cap_cmim: top plate (the branch node) first, bottom plate on the replica
            if pins[-1] == "cap_cmim" and len(pins) == 3:
                if pins[1] == "txp":
                    plus.append(pins[0])
                elif pins[1] == "txm":
                    minus.append(pins[0])
    if not pairs or not plus or not minus:
        raise ValueError("no wiring capacitance or no C unit branches in the netlist")
    return pairs, nets, plus, minus


def figures(text):
    pairs, nets, plus, minus = read(text)

    def c(a, b):
        for n in (a, b):
            if n not in nets:
                raise ValueError(f"net {n} is not in the netlist")
        return pairs.get(frozenset((a, b)), 0.0)

    out = {"txm_cp4": c("txm", "cp4"), "rfp_cmb0": c("rfp", "cmb0"), "rfp_rmb0": c("rfp", "rmb0")}
    # a branch's coupling to its own bus less that to the other adds to its unit (v_txm = -v_txp)
    for name, nodes, own, other in (("cplus", plus, "txp", "txm"), ("cminus", minus, "txm", "txp")):
        for bus in ("txp", "txm"):
            values = [c(n, bus) for n in nodes]
            out[f"{name}_{bus}_min"] = min(values)
            out[f"{name}_{bus}_max"] = max(values)
        net = [c(n, own) - c(n, other) for n in nodes]
        out[f"{name}_net_min"] = min(net)
        out[f"{name}_net_max"] = max(net)
    out["rfp_wiring"] = sum(v for k, v in pairs.items() if "rfp" in k and len(k) == 2)
    out["wiring"] = sum(v for k, v in pairs.items() if len(k) == 2)
    return out, len(plus), len(minus)


def main(path):
    with open(path) as f:
        out, n_plus, n_minus = figures(f.read())
    print(f"c units: {n_plus} tx+ nodes, {n_minus} tx- nodes")
    for k, v in out.items():
        print(f"{k} = {v:.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: couplings.py EXTRACTED.spice")
    main(sys.argv[1])
