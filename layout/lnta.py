"""lnta layout: the NMOS pair in one row below, the PMOS pair in one row above, each interdigitated ABBA
with a dummy unit at each end inside its own guard ring; the joined drains (outp, outm) on two straps
between the rows; each row's source straps and gate lines on its far side, out to the cross-coupling
MIMs beside it; the CMFB amplifier and the resistor banks above the PMOS gate lines.

The block is mirrored about x = 0 wherever a pair is (MIMs, their tabs, the output taps, the resistor
pairs, the supply lines in the gaps); the rows are ABBA ABBA .. (common centroid), which is itself
symmetric about x = 0."""
import math
import os

import gdstk

import pcell

OUT = "build/layout/lnta.gds"
PCELL_DIR = "build/layout/pcells/lnta"

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5, TM1]
# cut above each metal: layer, cut size, pad on the metal below, pad on the metal above
CUTS = {M1: ((19, 0), 0.19, 0.40, 0.40), M2: ((29, 0), 0.19, 0.40, 0.40),
        M3: ((49, 0), 0.19, 0.40, 0.40), M4: ((66, 0), 0.19, 0.40, 0.62),
        M5: ((125, 0), 0.42, 0.62, 1.64)}
V1, V2, V3, V4 = (19, 0), (29, 0), (49, 0), (66, 0)
# NoMetFiller: no chip fill over the block, whose RF nodes were extracted without it
NO_METAL_FILL = (160, 0)

# kit PCells (library SG13_dev). The pairs are drawn from two-finger units (source, gate, drain,
# gate, source) of the schematic's finger width: 168u / 24 = 7u, 390u / 40 = 9.75u
DEVICES = {
    "n": ("nmos", {"w": "14u", "l": "0.13u", "ng": "2"}),
    "p": ("pmos", {"w": "19.5u", "l": "0.13u", "ng": "2"}),
    "cn": ("cmim", {"w": "36u", "l": "36u"}),
    "cp": ("cmim", {"w": "52u", "l": "52u"}),
    "ma": ("pmos", {"w": "40u", "l": "1u", "ng": "4"}),
    "mm": ("nmos", {"w": "6u", "l": "1u", "ng": "4"}),
    "mt": ("pmos", {"w": "7.5u", "l": "1u", "ng": "1"}),
    # resistors as straight segments in series (netgen adds their lengths), 0.5u wide as in the
    # schematic, 17 to 26u long to fit the banks; an odd count where the two terminals are on opposite
    # sides. Each joint adds two contact heads (in the model): the output common mode moved 0.2 mV
    "r19": ("rppd", {"w": "0.5u", "l": "19u", "b": "0"}),          # rn, rp: 38u = 2 x 19u
    "r2567": ("rppd", {"w": "0.5u", "l": "25.67u", "b": "0"}),     # rs1, rs2: 77u = 3 x 25.67u
    "r2242": ("rppd", {"w": "0.5u", "l": "22.42u", "b": "0"}),     # rs3: 269u = 12 x 22.42u
    "r22425": ("rppd", {"w": "0.5u", "l": "22.425u", "b": "0"}),   # rr1: 89.7u = 4 x 22.425u
    "r1685": ("rppd", {"w": "0.5u", "l": "16.85u", "b": "0"}),     # rr2: 67.4u = 4 x 16.85u
}
R_LEN = {"r19": 19.0, "r2567": 25.67, "r2242": 22.42, "r22425": 22.425, "r1685": 16.85}

# high-corner sheet resistance (process specification 2.13, max column), ohm/sq, Via2 ohm/cut (2.14,
# max), and the metals' temperature coefficient (3500 ppm/K) to 85 C
RS_MX, R_VIA, HOT = 0.103, 20.0, 1 + 3500e-6 * (85 - 27)
# current density (process specification 2.15, given for 11 years at 105 C, so it holds at the block's
# 85 C with margin): Metal2..Metal5 2 mA/um for w > 0.3 um (0.6 mA for 0.2 to 0.3 um), Metal1
# 0.36 mA for 0.16 to 0.36 um, Via1..Via4 0.4 mA a cut
JMAX_MX, IMAX_M1, IMAX_M2, IMAX_VIA = 2.0, 0.36, 0.6, 0.4
I_BRANCH = 4.0            # mA in each branch, mp1 -> mn1 and mp2 -> mn2

# the rows: two-finger units at PITCH, a dummy at each end, the active units ABBA ABBA ..: common
# centroid, so a linear gradient along the row (threshold, oxide, stress) moves both halves alike. The
# two devices share no net, so each unit has its own active island: every unit then has the same
# diffusion length and the same neighbours, and the dummies give the end units the same poly
# neighbours and the same distance to the ring and (PMOS) the well edge as the inner ones.
PITCH, UNIT_W = 1.6, 1.32
SD = (0.15, 0.66, 1.17)   # stripe centres in a unit: source, drain, source
# the drain stripe gets Metal2 only over its last 2 um, toward its strap: Metal2 over the whole finger
# beside the sources' Metal2 put 198 fF on outp (109 fF to sp1) against 132 fF, for 0.06 dB of gm
DRAIN_M2 = 2.0
ROWS = {
    # s: +1 for the NMOS row (gate side below, drains up), -1 for the PMOS row (gate side above);
    # y0: edge of the active on the gate side
    "n": dict(wf=7.0, units=26, y0=0.0, s=1, src=("sn1", "sn2"), gate=("gn1", "gn2")),
    "p": dict(wf=9.75, units=42, y0=26.85, s=-1, src=("sp1", "sp2"), gate=("gp1", "gp2")),
}
# distance from the gate-side edge of the active, into the gate side: poly bar, ring, straps
BAR = (0.18, 0.75)
V_CONT = 0.56
RING_IN, RING_W = 1.15, 0.6
STRAP_S1, STRAP_S2 = (2.3, 5.3), (5.8, 8.8)     # own source strap of device A, then of B
LINE_G1, LINE_G2 = (9.3, 11.3), (11.8, 13.8)    # gate lines of A and B
# the joined drains between the rows (absolute y): outp then outm
DRAIN = {"outp": (9.3, 11.8), "outm": (12.3, 14.8)}
# the gaps between the PMOS well and its MIMs carry, each side: gnd, vdd, the output tap to the sense divider
X_GND, X_VDD, X_TAP = 36.0, 36.8, 37.6


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *layer))


def vline(cell, layer, x, y0, y1, w):
    rect(cell, layer, x - w / 2, y0, x + w / 2, y1)


def hline(cell, layer, x0, x1, y, w):
    rect(cell, layer, x0, y - w / 2, x1, y + w / 2)


def sq(cell, layer, x, y, a):
    rect(cell, layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def stack(cell, x, y, lo, hi):
    """one cut at each level from metal lo up to metal hi, with its pads"""
    for m in METALS[METALS.index(lo):METALS.index(hi)]:
        cut, a, pad_lo, pad_hi = CUTS[m]
        sq(cell, cut, x, y, a)
        sq(cell, m, x, y, pad_lo)
        sq(cell, METALS[METALS.index(m) + 1], x, y, pad_hi)


def cut_column(cell, cut, x, y0, y1, pitch=0.48):
    """cuts (contacts 0.16 um, vias 0.19 um) along x from y0 to y1, 0.15 um or more inside the ends"""
    a = 0.16 if cut == CONT else 0.19
    n = max(1, int((y1 - y0 - 0.3 - a) / pitch) + 1)
    yc = (y0 + y1) / 2 - pitch * (n - 1) / 2
    for k in range(n):
        sq(cell, cut, x, yc + pitch * k, a)
    return n


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=25))


def tap_ring(cell, x0, y0, x1, y1, p_type):
    """guard ring 0.6 um wide around the box: p+ substrate ties (gnd) or n+ well ties (vdd)"""
    w = RING_W
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
             (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    for i, (a, b, c, d) in enumerate(sides):
        rect(cell, ACTIV, a, b, c, d)
        rect(cell, M1, a, b, c, d)
        if p_type:
            rect(cell, PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        horizontal = i < 2
        length = (c - a) if horizontal else (d - b)
        for k in range(int((length - 0.6) / 0.4) + 1):
            t = 0.3 + 0.4 * k
            xc, yc = (a + t, (b + d) / 2) if horizontal else ((a + c) / 2, b + t)
            if not horizontal and (t < 0.6 or t > length - 0.6):
                continue
            sq(cell, CONT, xc, yc, 0.16)


def row(cell, dev, r):
    """one row of two-finger units: ABBA .. between dummies. Source stripes carry Metal1 and Metal2
    over the finger and go on Metal2 to the gate side, to their strap; the drain stripe goes on Metal2
    to the drain side, to its strap between the rows; both fingers' poly joined by a bar on the gate
    side, one contact, a Metal2 riser to the gate line"""
    wf, n, y0, s = r["wf"], r["units"], r["y0"], r["s"]

    def y(v):
        return y0 + s * v

    def box(layer, x0, v0, x1, v1):
        rect(cell, layer, x0, y0 + s * v0, x1, y0 + s * v1)

    x_first = -((n - 1) * PITCH + UNIT_W) / 2
    vias = {}
    for i in range(n):
        x = x_first + PITCH * i
        cell.add(gdstk.Reference(dev, (x, y0), x_reflection=s < 0))
        box(POLY, x + 0.34, -BAR[1], x + 0.98, -BAR[0])
        cx, cv = x + 0.66, -V_CONT
        box(CONT, cx - 0.08, cv - 0.08, cx + 0.08, cv + 0.08)
        box(M1, cx - 0.15, cv - 0.16, cx + 0.15, cv + 0.16)
        if i in (0, n - 1):
            # dummy: poly, source and drain all on the ring's net (shorted, dropped by LVS)
            box(M1, x + 0.045, -RING_IN - 0.1, x + 1.275, 0.0)
            continue
        k = i - 1
        dv = "ABBA"[k % 4]
        src_band = STRAP_S1 if dv == "A" else STRAP_S2
        gate_band = LINE_G1 if dv == "A" else LINE_G2
        drain_band = DRAIN["outp" if dv == "A" else "outm"]
        # the drain strap in this row's distance from the active's gate-side edge
        dv0, dv1 = sorted(((yy - y0) * s for yy in drain_band))
        for j, dx in enumerate(SD):
            xs = x + dx
            box(M1, xs - 0.105, 0.0, xs + 0.105, wf)
            if j == 1:
                # drain: Metal2 only over the finger's last DRAIN_M2 um, toward its strap
                cut_column_v(cell, y0, s, V1, xs, wf - DRAIN_M2, wf)
                box(M2, xs - 0.11, wf - DRAIN_M2, xs + 0.11, dv1)
                vias.setdefault("drain", 0)
                vias["drain"] += cut_column_v(cell, y0, s, V2, xs, dv0, dv1)
            else:
                # every source stripe runs to the outer strap, and every gate riser to the outer
                # line, so that A and B units are wired alike (each crosses the other's strap)
                cut_column_v(cell, y0, s, V1, xs, 0.0, wf)
                box(M2, xs - 0.11, -STRAP_S2[1], xs + 0.11, wf)
                vias.setdefault("src" + dv, 0)
                vias["src" + dv] += cut_column_v(cell, y0, s, V2, xs, -src_band[1], -src_band[0])
        # gate: via1 on the contact, Metal2 riser to the gate line
        box(V1, cx - 0.095, cv - 0.095, cx + 0.095, cv + 0.095)
        box(M2, cx - 0.11, -LINE_G2[1], cx + 0.11, -0.40)
        cut_column_v(cell, y0, s, V2, cx, -gate_band[1], -gate_band[0])
    x_last = x_first + PITCH * (n - 1) + UNIT_W
    # straps along the row on the gate side: each source on Metal3 and Metal4 (Via3 in every gap
    # between units), the gate lines on Metal3
    for band in (STRAP_S1, STRAP_S2):
        for m in (M3, M4):
            box(m, x_first, -band[0], x_last, -band[1])
        for i in range(n - 1):
            cut_column_v(cell, y0, s, V3, x_first + PITCH * i + 1.46, -band[1], -band[0], 0.6)
    for band in (LINE_G1, LINE_G2):
        box(M3, x_first, -band[0], x_last, -band[1])
    # guard ring around the row, its poly bars and dummies
    ya, yb = sorted((y(-RING_IN), y(wf + 0.9)))
    tap_ring(cell, x_first - 1.0, ya, x_last + 1.0, yb, p_type=s > 0)
    return x_first, x_last, vias


def cut_column_v(cell, y0, s, cut, x, v0, v1, pitch=0.48):
    a, b = sorted((y0 + s * v0, y0 + s * v1))
    return cut_column(cell, cut, x, a, b, pitch)


def band_y(r, band):
    """absolute y of a strap band of row r, low first"""
    return tuple(sorted((r["y0"] - r["s"] * band[0], r["y0"] - r["s"] * band[1])))


def mim(cell, dev, size, side, y_mim, x_edge, x_row, bottom_band, top_band):
    """cross-coupling MIM beside a row, mirrored about x = 0 (side -1 left, +1 right). Its inner
    Metal5 edge is at |x| = x_edge; one Metal5 tab takes the bottom plate to its source strap (Via4
    onto the strap's Metal4), one TopMetal1 tab takes the top plate to its gate line (a TopVia1 to
    Via3 stack onto the line's Metal3). Both tabs are alike on the two MIMs of a pair."""
    x_mim = x_edge + 0.6                      # inner edge of the MIM layer
    x0 = -x_mim - size if side < 0 else x_mim
    cell.add(gdstk.Reference(dev, (x0, y_mim)))
    xs = side                                 # outward sign: x = xs * |x|
    tab = x_edge - 1.7                        # |x| where the tabs end, toward the row
    # bottom plate to the source strap (the strap reaches under the tab)
    rect(cell, M5, xs * x_mim, bottom_band[0], xs * tab, bottom_band[1])
    for m in (M3, M4):
        rect(cell, m, xs * x_mim, bottom_band[0], xs * (x_row - 0.2), bottom_band[1])
    for ax in (x_edge - 0.2, x_edge - 0.8, x_edge - 1.4):
        cut_column(cell, V4, xs * ax, bottom_band[0], bottom_band[1], 0.6)
    # top plate to the gate line
    xv = x_edge - 0.7
    yv = sum(top_band) / 2
    rect(cell, TM1, xs * (x_mim + 1.0), top_band[0], xs * (xv - 0.71), top_band[1])
    stack(cell, xs * xv, yv, M3, TM1)
    rect(cell, M3, xs * (xv + 0.3), top_band[0], xs * (x_row - 0.2), top_band[1])


def resistor(cell, dev, x, y, vertical=True):
    """one segment; returns its end pads' centres (start, end)"""
    name = dev.name.split("_")[-1]
    length = R_LEN[name]
    if vertical:
        cell.add(gdstk.Reference(dev, (x, y)))
        return (x + 0.25, y - 0.28), (x + 0.25, y + length + 0.28)
    cell.add(gdstk.Reference(dev, (x, y + 0.5), rotation=-math.pi / 2))
    return (x - 0.28, y + 0.25), (x + length + 0.28, y + 0.25)


def jumper(cell, a, b):
    """Metal1 between two end pads (an L if they are not in line)"""
    (xa, ya), (xb, yb) = a, b
    rect(cell, M1, xa - 0.23, ya - 0.15, xb + 0.23, ya + 0.15)
    if abs(ya - yb) > 1e-6:
        rect(cell, M1, xb - 0.23, min(ya, yb) - 0.15, xb + 0.23, max(ya, yb) + 0.15)


def bank(cell, dev, x_start, step, y, plan):
    """vertical segments at x_start + step * k, bodies from y up. plan: (device, count, start) per
    resistor, start "b" or "t": the end of its first segment that is its terminal; the segments of
    one resistor are joined in series, top and bottom in turn. returns each resistor's (first pad,
    last pad)"""
    ends, k = [], 0
    for name, count, start in plan:
        pads = []
        for c in range(count):
            x = x_start + step * k - (0.5 if step < 0 else 0.0)
            pads.append(resistor(cell, dev[name], x, y))
            k += 1
        top_first = start == "t"
        # segment c is left at its top if it was entered at its bottom
        leaves_top = [(c % 2 == 0) != top_first for c in range(count)]
        for c in range(count - 1):
            end = 1 if leaves_top[c] else 0
            jumper(cell, pads[c][end], pads[c + 1][end])
        ends.append((pads[0][1 if top_first else 0], pads[-1][1 if leaves_top[-1] else 0]))
    return ends


def pad_to(cell, xy, y_to, lo=M1, hi=M3):
    """from a Metal1 end pad: Via1, a Metal2 stub to y_to, then up to metal hi there"""
    x, y = xy
    stack(cell, x, y, lo, M2)
    vline(cell, M2, x, min(y, y_to) - 0.2, max(y, y_to) + 0.2, 0.3)
    if hi != M2:
        stack(cell, x, y_to, M2, hi)


def main():
    lib = gdstk.Library("lnta", unit=1e-6, precision=5e-9)
    dev = pcell.fetch(lib, DEVICES, PCELL_DIR, "lnta")
    top = lib.new_cell("lnta")
    rn, rp = ROWS["n"], ROWS["p"]

    # --- the two rows, their straps and guard rings
    xn0, xn1, vias_n = row(top, dev["n"], rn)
    xp0, xp1, vias_p = row(top, dev["p"], rp)
    # PMOS well over the row and its n+ ring
    ring_p = (xp0 - 1.0 - RING_W, rp["y0"] - rp["wf"] - 0.9 - RING_W,
              xp1 + 1.0 + RING_W, rp["y0"] + RING_IN + RING_W)
    rect(top, NWELL, ring_p[0] - 0.24, ring_p[1] - 0.24, ring_p[2] + 0.24, ring_p[3] + 0.24)
    ring_n = (xn0 - 1.0 - RING_W, rn["y0"] - RING_IN - RING_W, xn1 + 1.0 + RING_W, rn["y0"] + rn["wf"] + 0.9 + RING_W)

    # joined drains between the rows: NMOS drains come up, PMOS drains down, each net's stripes cross
    # the other's strap once from one side, so outp and outm are loaded alike; both straps span the
    # same width, out to the taps in the gaps (outp left, outm right)
    for net, (a, b) in DRAIN.items():
        rect(top, M3, -X_TAP - 0.4, a, X_TAP + 0.4, b)
        label(top, M3, net, 0.0, (a + b) / 2)

    # --- cross-coupling MIMs: bottom plate (Metal5) on the source, top plate (TopMetal1) on the gate.
    # The bottom plate's substrate capacitance (the larger, Metal5 is nearer the substrate) is cheaper
    # at the source, where it adds to the input node's capacitance that the balun's match is centred on
    # (the receiver re-centres it), than at the gate, where it would divide the coupling (C / (C + Cgg
    # + Cbottom)) and eat the doubled gm. So XCn1 gn1 sn2: top plate first, as the schematic has it.
    # NMOS pair: xcn1 (gn1, sn2) left, xcn2 (gn2, sn1) right
    xe_n = xn1 + 3.34                          # inner Metal5 edge, 2 um beyond the ring
    y_mim_n = DRAIN["outp"][0] - 2.8 - 36.0    # the MIM's Metal5 stays under the gnd feed (y 8.2)
    mim(top, dev["cn"], 36.0, -1, y_mim_n, xe_n, xn1, band_y(rn, STRAP_S2), band_y(rn, LINE_G1))
    mim(top, dev["cn"], 36.0, 1, y_mim_n, xe_n, xn1, band_y(rn, STRAP_S1), band_y(rn, LINE_G2))
    # PMOS pair: xcp1 (gp1, sp2) left, xcp2 (gp2, sp1) right, beyond the supply and tap lines
    xe_p = X_TAP + 1.74
    y_mim_p = ring_p[1] + 0.4
    mim(top, dev["cp"], 52.0, -1, y_mim_p, xe_p, xp1, band_y(rp, STRAP_S2), band_y(rp, LINE_G1))
    mim(top, dev["cp"], 52.0, 1, y_mim_p, xe_p, xp1, band_y(rp, STRAP_S1), band_y(rp, LINE_G2))

    # source ports at the strap ends beside the MIM that each feeds (sn1 right, sn2 left)
    for r, (a, b) in ((rn, rn["src"]), (rp, rp["src"])):
        ys1, ys2 = band_y(r, STRAP_S1), band_y(r, STRAP_S2)
        x_end = xn1 if r is rn else xp1
        label(top, M3, a, x_end - 1.0, sum(ys1) / 2)
        label(top, M3, b, -x_end + 1.0, sum(ys2) / 2)
    for r in (rn, rp):
        g1, g2 = band_y(r, LINE_G1), band_y(r, LINE_G2)
        label(top, M3, r["gate"][0], 0.0, sum(g1) / 2)
        label(top, M3, r["gate"][1], 0.0, sum(g2) / 2)

    # --- supplies and output taps in the gaps, mirrored
    y_top_tracks = {"sns": 70.0, "gnd": 70.6, "vdd": 71.2}
    for xs in (-1, 1):
        # gnd from the NMOS ring's top corner, vdd from the PMOS ring's side
        yg = ring_n[3] - RING_W / 2
        stack(top, xs * (xn1 + 1.3), yg, M1, M2)
        hline(top, M2, xs * (xn1 + 1.3), xs * (X_GND + 0.15), yg, 0.3)
        vline(top, M2, xs * X_GND, yg - 0.15, y_top_tracks["gnd"] + 0.2, 0.3)
        yv = (rp["y0"] + ring_p[1]) / 2
        rect(top, M1, xs * (ring_p[2] - RING_W), yv - 0.2, xs * (X_VDD + 0.2), yv + 0.2)
        stack(top, xs * X_VDD, yv, M1, M2)
        vline(top, M2, xs * X_VDD, yv, y_top_tracks["vdd"] + 0.2, 0.3)
    # output taps to the sense divider: outp on the left, outm on the right
    y_t1, y_t2 = 41.3, 41.9            # bottom channel above the PMOS gate lines: taps, vcmfb
    for xs, net in ((-1, "outp"), (1, "outm")):
        yd = sum(DRAIN[net]) / 2
        stack(top, xs * X_TAP, yd, M2, M3)
        vline(top, M2, xs * X_TAP, yd, y_t1 + 0.2, 0.3)
        stack(top, xs * X_TAP, y_t1, M2, M3)

    # --- resistor banks above the PMOS gate lines, vertical segments; left: rp1, rs1, rs3,
    # right (mirrored): rp2, rs2, rr1, rr2. The pairs (rp1, rp2 on the PMOS gates; rs1, rs2 on the
    # outputs) are mirror images, so that each output and each gate is loaded alike
    yb = 43.0
    left = bank(top, dev, -35.0, 1.4, yb, [("r19", 2, "b"), ("r2567", 3, "b"), ("r2242", 12, "t")])
    right = bank(top, dev, 35.0, -1.4, yb, [("r19", 2, "b"), ("r2567", 3, "b"), ("r22425", 4, "t"),
                                            ("r1685", 4, "t")])
    (rp1_a, rp1_b), (rs1_a, rs1_b), (rs3_a, rs3_b) = left
    (rp2_a, rp2_b), (rs2_a, rs2_b), (rr1_a, rr1_b), (rr2_a, rr2_b) = right
    # rp: first pad to the gate line below, second to vcmfb in the bottom channel
    g1p, g2p = band_y(rp, LINE_G1), band_y(rp, LINE_G2)
    pad_to(top, rp1_a, sum(g1p) / 2)
    pad_to(top, rp2_a, sum(g2p) / 2)
    pad_to(top, rp1_b, y_t2)
    pad_to(top, rp2_b, y_t2)
    hline(top, M3, rp1_b[0] - 0.2, rp2_b[0] + 0.2, y_t2, 0.3)
    label(top, M3, "vcmfb", 0.0, y_t2)
    # rs1 and rs2 from the taps
    pad_to(top, rs1_a, y_t1)
    pad_to(top, rs2_a, y_t1)
    hline(top, M3, -X_TAP - 0.2, rs1_a[0] + 0.2, y_t1, 0.3)
    hline(top, M3, X_TAP + 0.2, rs2_a[0] - 0.2, y_t1, 0.3)
    # sense node: rs1's end joined to rs3's start, rs2's end, up to the sns track
    jumper(top, rs1_b, rs3_a)
    pad_to(top, rs1_b, y_top_tracks["sns"])
    pad_to(top, rs2_b, y_top_tracks["sns"])
    pad_to(top, rs3_b, y_top_tracks["gnd"])
    # reference divider: rr1 from vdd, rr2 to gnd, joined at ref
    pad_to(top, rr1_a, y_top_tracks["vdd"])
    jumper(top, rr1_b, rr2_a)
    pad_to(top, rr2_b, y_top_tracks["gnd"])
    for net, yt in y_top_tracks.items():
        hline(top, M3, -X_VDD - 0.2, X_VDD + 0.2, yt, 0.3)
        if net != "sns":
            stack(top, -(X_GND if net == "gnd" else X_VDD), yt, M2, M3)
            stack(top, X_GND if net == "gnd" else X_VDD, yt, M2, M3)
    label(top, M3, "sns", 0.0, y_top_tracks["sns"])
    label(top, M3, "gnd", 0.0, y_top_tracks["gnd"])
    label(top, M3, "vdd", 0.0, y_top_tracks["vdd"])

    # --- CMFB amplifier between the banks
    cmfb(top, dev, rr2_a, y_top_tracks, y_t2)

    # --- gate-bias resistors of the NMOS pair below its gate lines, horizontal, mirrored (rn1 from
    # gn1 at the left, rn2 from gn2 at the right, both to the vbn line)
    g1n, g2n = band_y(rn, LINE_G1), band_y(rn, LINE_G2)
    y_rn = g2n[0] - 2.2
    y_vbn = y_rn - 3.5
    for xs, band in ((-1, g1n), (1, g2n)):
        segs = []
        for k in range(2):
            x = -21.0 if xs < 0 else 2.0
            segs.append(resistor(top, dev["r19"], x, y_rn - 1.4 * k, vertical=False))
        outer = 0 if xs < 0 else 1
        inner = 1 - outer
        jumper(top, segs[0][inner], segs[1][inner])
        pad_to(top, segs[0][outer], sum(band) / 2)
        pad_to(top, segs[1][outer], y_vbn)
    hline(top, M3, -21.5, 21.5, y_vbn, 0.4)
    label(top, M3, "vbn", 0.0, y_vbn)

    # no chip fill over the block
    (bx0, by0), (bx1, by1) = top.bounding_box()
    rect(top, NO_METAL_FILL, bx0, by0, bx1, by1)

    report((("NMOS", rn, xn0, xn1, vias_n), ("PMOS", rp, xp0, xp1, vias_p)), (bx1 - bx0) * (by1 - by0))
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib.write_gds(OUT)


def cmfb(cell, dev, ref_pad, tracks, y_vcmfb):
    """ma1/ma2 as one four-finger row ABBA (da | sns | tail | ref | vcmfb | ref | tail | sns | da), the
    mirror mm1/mm2 above it on the same stripes (da | gnd | vcmfb | gnd | da, all gates on da): common
    centroid, each device's two fingers symmetric about the row's centre, so that a gradient moves
    both alike and the amplifier's offset (the output common mode) does not follow it. mt beside
    them; ma's well on tail, mt's on vdd"""
    xa, ya = -3.0, 50.0
    ym = 62.5
    cell.add(gdstk.Reference(dev["ma"], (xa, ya)))
    cell.add(gdstk.Reference(dev["mm"], (xa, ym)))
    stripes = [xa + 0.15 + 1.38 * k for k in range(5)]
    for k, xs in enumerate(stripes):
        for y0, h in ((ya, 10.0), (ym, 1.5)):
            rect(cell, M1, xs - 0.105, y0, xs + 0.105, y0 + h)
            cut_column(cell, V1, xs, y0, y0 + h)
    # da (outer stripes) and vcmfb (middle) run on Metal2 from ma through mm; vcmfb on down to its line
    for k in (0, 2, 4):
        vline(cell, M2, stripes[k], y_vcmfb - 0.2 if k == 2 else ya, ym + 1.5, 0.22)
    stack(cell, stripes[2], y_vcmfb, M2, M3)
    # the two da stripes joined across the row on Metal3
    hline(cell, M3, stripes[0] - 0.2, stripes[4] + 0.2, ya + 5.0, 0.3)
    for k in (0, 4):
        stack(cell, stripes[k], ya + 5.0, M2, M3)
    label(cell, M3, "da", 0.0, ya + 5.0)
    # tail: ma's sources down to the tail line
    y_tail, y_ref = 48.0, 47.3
    for k in (1, 3):
        vline(cell, M2, stripes[k], y_tail - 0.2, ya + 10.0, 0.22)
        stack(cell, stripes[k], y_tail, M2, M3)
    # mm's sources (gnd) up to the gnd track
    for k in (1, 3):
        vline(cell, M2, stripes[k], ym, tracks["gnd"] + 0.2, 0.22)
        stack(cell, stripes[k], tracks["gnd"], M2, M3)
    # ma2's gates (inner fingers) joined below, on ref
    rect(cell, POLY, xa + 1.72, ya - 0.75, xa + 4.1, ya - 0.18)
    xr = xa + 2.22
    sq(cell, CONT, xr, ya - 0.47, 0.16)
    rect(cell, M1, xr - 0.15, ya - 0.63, xr + 0.15, ya - 0.31)
    sq(cell, V1, xr, ya - 0.47, 0.19)
    vline(cell, M2, xr, y_ref - 0.2, ya - 0.32, 0.22)
    stack(cell, xr, y_ref, M2, M3)
    # ma1's gates (outer fingers) joined above, on sns, out on Metal3 to the left and up
    for x0 in (xa + 0.34, xa + 4.48):
        rect(cell, POLY, x0, ya + 10.18, x0 + 1.0, ya + 11.0)
    rect(cell, POLY, xa + 0.34, ya + 10.5, xa + 5.48, ya + 11.0)
    xg = xa + 0.84
    sq(cell, CONT, xg, ya + 10.75, 0.16)
    rect(cell, M1, xg - 0.15, ya + 10.59, xg + 0.15, ya + 10.91)
    sq(cell, V1, xg, ya + 10.75, 0.19)
    y_sns = ya + 11.6
    vline(cell, M2, xg, ya + 10.6, y_sns + 0.2, 0.22)
    stack(cell, xg, y_sns, M2, M3)
    hline(cell, M3, -10.2, xg + 0.2, y_sns, 0.3)
    stack(cell, -10.0, y_sns, M2, M3)
    vline(cell, M2, -10.0, y_sns - 0.2, tracks["sns"] + 0.2, 0.3)
    stack(cell, -10.0, tracks["sns"], M2, M3)
    # mm's gates joined above, on da through the outer stripe
    rect(cell, POLY, xa + 0.34, ym + 1.68, xa + 5.48, ym + 2.25)
    xd = xa + 4.98
    sq(cell, CONT, xd, ym + 1.97, 0.16)
    rect(cell, M1, xd - 0.13, ym + 1.82, stripes[4] + 0.105, ym + 2.12)
    rect(cell, M1, stripes[4] - 0.105, ym + 1.5, stripes[4] + 0.105, ym + 2.12)
    # ma's well and its tie on tail, at the left
    rect(cell, NWELL, xa - 1.84, ya - 0.31, xa + 6.13, ya + 10.31)
    rect(cell, ACTIV, xa - 1.6, ya, xa - 1.0, ya + 10.0)
    rect(cell, M1, xa - 1.6, ya, xa - 1.0, ya + 10.0)
    cut_column(cell, CONT, xa - 1.3, ya, ya + 10.0, 0.4)
    xt_tie = xa - 1.3
    vline(cell, M2, xt_tie, y_tail - 0.2, ya + 1.0, 0.3)
    stack(cell, xt_tie, ya + 0.6, M1, M2)
    stack(cell, xt_tie, y_tail, M2, M3)
    # mm's substrate tie at its right, on gnd
    rect(cell, ACTIV, xa + 6.4, ym, xa + 7.0, ym + 1.5)
    rect(cell, PSD, xa + 6.3, ym - 0.1, xa + 7.1, ym + 1.6)
    rect(cell, M1, xa + 6.4, ym, xa + 7.0, ym + 1.5)
    cut_column(cell, CONT, xa + 6.7, ym, ym + 1.5, 0.4)
    stack(cell, xa + 6.7, ym + 0.75, M1, M2)
    vline(cell, M2, xa + 6.7, ym + 0.55, tracks["gnd"] + 0.2, 0.3)
    stack(cell, xa + 6.7, tracks["gnd"], M2, M3)
    # mt: source on vdd, drain on tail, gate on vbp; its own well and tie on vdd
    xt = 8.0
    cell.add(gdstk.Reference(dev["mt"], (xt, ya)))
    for dx in (0.15, 1.53):
        rect(cell, M1, xt + dx - 0.105, ya, xt + dx + 0.105, ya + 7.5)
        cut_column(cell, V1, xt + dx, ya, ya + 7.5)
    vline(cell, M2, xt + 0.15, ya, tracks["vdd"] + 0.2, 0.22)
    stack(cell, xt + 0.15, tracks["vdd"], M2, M3)
    vline(cell, M2, xt + 1.53, y_tail - 0.2, ya + 7.5, 0.22)
    stack(cell, xt + 1.53, y_tail, M2, M3)
    hline(cell, M3, xt_tie - 0.2, xt + 1.73, y_tail, 0.3)
    label(cell, M3, "tail", xa + 2.0, y_tail)
    rect(cell, POLY, xt + 0.34, ya - 0.75, xt + 1.34, ya - 0.18)
    sq(cell, CONT, xt + 0.84, ya - 0.47, 0.16)
    rect(cell, M1, xt + 0.69, ya - 0.63, xt + 0.99, ya - 0.31)
    sq(cell, V1, xt + 0.84, ya - 0.47, 0.19)
    vline(cell, M2, xt + 0.84, ya - 3.0, ya - 0.32, 0.22)
    label(cell, M2, "vbp", xt + 0.84, ya - 2.5)
    rect(cell, NWELL, xt - 0.31, ya - 0.31, xt + 3.55, ya + 7.81)
    rect(cell, ACTIV, xt + 2.4, ya, xt + 3.0, ya + 7.5)
    rect(cell, M1, xt + 2.4, ya, xt + 3.0, ya + 7.5)
    cut_column(cell, CONT, xt + 2.7, ya, ya + 7.5, 0.4)
    stack(cell, xt + 2.7, ya + 7.0, M1, M2)
    vline(cell, M2, xt + 2.7, ya + 6.8, tracks["vdd"] + 0.2, 0.3)
    stack(cell, xt + 2.7, tracks["vdd"], M2, M3)
    # ref: from ma2's gates along the bottom to the divider's joint at the right bank
    x_ref, y_stub = ref_pad[0] - 0.7, ref_pad[1] + 2.0
    hline(cell, M3, xr - 0.2, x_ref + 0.2, y_ref, 0.3)
    stack(cell, x_ref, y_ref, M2, M3)
    vline(cell, M2, x_ref, y_ref - 0.2, y_stub + 0.2, 0.3)
    stack(cell, x_ref, y_stub, M1, M2)
    rect(cell, M1, x_ref - 0.2, y_stub - 0.2, ref_pad[0], y_stub + 0.2)
    label(cell, M3, "ref", xr + 2.0, y_ref)


def report(rows, area):
    """strap widths against the current-density rule, and each source's feed resistance at the high
    corner from its squares (extraction is capacitance only, so this shows nowhere else)"""
    w = STRAP_S1[1] - STRAP_S1[0]
    wd = DRAIN["outp"][1] - DRAIN["outp"][0]
    print(f"source straps Metal3 + Metal4, {w:.1f} um each: {2 * JMAX_MX * w:.0f} mA allowed; drain straps "
          f"Metal3 {wd:.1f} um: {JMAX_MX * wd:.0f} mA allowed; {I_BRANCH:.0f} mA a branch "
          f"(Jmax {JMAX_MX:.0f} mA/um, process specification 2.15)")
    for name, r, x0, x1, vias in rows:
        units = (r["units"] - 2) // 2
        stripes = 2 * units
        i_stripe = I_BRANCH / stripes
        # a drain stripe's Metal1 alone carries what its finger pair gathers before the Via1s
        i_m1 = 2 * i_stripe * (r["wf"] - DRAIN_M2) / r["wf"]
        print(f"{name}: {units} units a device; a source stripe {i_stripe * 1000:.0f} uA on 0.22 um Metal2 "
              f"(limit {IMAX_M2 * 1000:.0f}), a drain stripe {2 * i_stripe * 1000:.0f} uA, {i_m1 * 1000:.0f} uA "
              f"of it on 0.21 um Metal1 alone (limit {IMAX_M1 * 1000:.0f}), {I_BRANCH / vias['srcA'] * 1000:.0f} uA "
              f"a source Via2 (limit {IMAX_VIA * 1000:.0f})")
        sq_strap = (x1 - x0) / w
        r_strap = sq_strap * RS_MX / 2
        for dv, band, net in (("A", STRAP_S1, r["src"][0]), ("B", STRAP_S2, r["src"][1])):
            # each stripe: Metal2 from the active's edge to the middle of its via2s, the via2s, in
            # parallel over the stripes; then the strap, fed at one end, drawn uniformly along it (R/3)
            l_m2 = (band[0] + band[1]) / 2
            n_v2 = vias[f"src{dv}"] / stripes
            r_m2 = l_m2 / 0.22 * RS_MX
            r_par = (r_m2 + R_VIA / n_v2) / stripes
            total = r_par + r_strap / 3
            metal = r_m2 / stripes + r_strap / 3
            print(f"  {net}: strap {x1 - x0:.1f} um x {w:.1f} um = {sq_strap:.1f} sq of Metal3 || Metal4, "
                  f"{r_strap:.3f} ohm end to end, {r_strap / 3:.3f} ohm as seen; {stripes} stripes of "
                  f"{l_m2:.1f} um ({l_m2 / 0.22:.0f} sq) Metal2 and {n_v2:.0f} Via2 each, {r_par:.3f} ohm; "
                  f"{total:.3f} ohm at 27 C, {total + metal * (HOT - 1):.3f} ohm at 85 C")
    print(f"area {area:.0f} um2")


if __name__ == "__main__":
    main()
