"""mixer layout: the I and Q switch quads back to back in one column, each with its four signal lines
over its fingers; the coupling MIMs left and right of the column, the baseband MIMs above (I) and
below (Q) on one grounded Metal5 sheet; the LO lines leave through the middle of the column, I to the
top edge, Q to the bottom."""
import os

import gdstk

import pcell

OUT = "build/layout/mixer.gds"
PCELL_DIR = "build/layout/pcells/mixer"

ACTIV, POLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5, TM1]
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
# cut above each metal: layer, size, pitch, pad on the metal below and above
CUTS = {
    M1: (V1, 0.19, 0.48, 0.40, 0.40),
    M2: (V2, 0.19, 0.48, 0.40, 0.40),
    M3: (V3, 0.19, 0.48, 0.40, 0.40),
    M4: (V4, 0.19, 0.48, 0.40, 0.62),
    M5: (TV1, 0.42, 0.90, 0.62, 1.90),
}
# NoMetFiller: no metal fill (the per-layer no-fill layers x/23 break magic's extraction)
NO_METAL_FILL = (160, 0)
# high corner of the process specification: ohm/sq, ohm a cut
RS_M1, RS_MX, RS_TM1 = 0.135, 0.103, 0.021
R_VIA, R_TV1 = 20.0, 4.0

# each switch of the schematic (104u, ng=8) is drawn as two halves of 52u, ng=4, 13u fingers
DEVICES = {
    "sw": ("nmos", {"w": "52u", "l": "0.13u", "ng": "4"}),
    "cc": ("cmim", {"w": "73u", "l": "73u"}),
    # each 10 pf baseband cap as two mims of 57.65u: the kit allows 5625 um2 a mim (MIM.g)
    "cb": ("cmim", {"w": "57.65u", "l": "57.65u"}),
}
CC, CB = 73.0, 57.65

# stripes of a unit, from its origin: the outer three to the baseband node, the inner two to sp/sm,
# which are fewer and each shared by two fingers: less junction capacitance on the rf side
OUTER, INNER = (0.15, 1.17, 2.19), (0.66, 1.68)
UNIT_W, FINGER = 2.34, 13.0
PITCH = 3.0               # unit to unit
GAP = 6.0                 # between the two middle units: the lo twist and the lo exits
YA = 1.0                  # each row's active starts this far from the column's axis
# lines over each row's fingers, from the axis end: gnd, bb+, sp, sm, bb-, gnd (Metal3, doubled on
# Metal4). the order is its own mirror with sp<->sm and bb+<->bb-, so the p and m sides see the same
# neighbours and the same stripe length to their line; the gnd lines keep bb+ from the other row and
# bb- from the gate bars
LINE_T = {"gnd0": 0.0, 0: 2.15, "sp": 5.05, "sm": 7.95, 1: 10.85, "gnd1": 13.0}
LINE_W = 2.4
N_V2 = 5                  # Via2 cuts where a strap meets its line
# lo lines beyond the gate end of the fingers, away from sp/sm (the rf side, where lo feedthrough
# would self-mix); there they cross nothing but the gate straps. near and far track
Y_LO = (YA + FINGER + 1.7, YA + FINGER + 2.9)
W_LO = 0.7
X_LO_EXIT = 1.6
CC_X = 27.0               # inner edge of each coupling mim
X_BB = 19.0               # baseband risers (TopMetal1) beside the rows
X_TIE = 18.3              # row-end substrate ties
CB_GAP = 3.0              # between the two middle baseband mims (the lo exits pass below)
CB_PAIR_GAP = 2.0         # between the two halves of one baseband cap
# a grounded TopMetal1 guard between each coupling mim's top plate (the lnta's output) and the
# baseband mims' top plates, at TopMetal1's least width and space
Y_GUARD = CC / 2 + 0.04 + 1.7 + 0.83
Y_CB = Y_GUARD + 0.83 + 1.7 - 0.475           # baseband mims' inner edge (their top plate is inset)
Y_RING = Y_CB + CB + 2.4                      # tap ring's centre line
X_RING = CB_GAP / 2 + 2 * CB + CB_PAIR_GAP + 2.5

# common centroid: A B C D D C B A. I row: A M0p, B M0m, C M2p, D M2m; the Q row the same with
# M1p, M1m, M3p, M3m. each switch has its halves at mirror places about the column's middle, so
# every switch sees the same mean of a linear gradient, in the silicon and along its lines.
# nets: (lo line, inner, outer)
ORDER = "ABCDDCBA"
NETS = {
    "I": {"A": (0, "sp", "bip"), "B": (0, "sm", "bim"), "C": (1, "sp", "bim"), "D": (1, "sm", "bip")},
    "Q": {"A": (0, "sp", "bqp"), "B": (0, "sm", "bqm"), "C": (1, "sp", "bqm"), "D": (1, "sm", "bqp")},
}
LO = {"I": ("lo0", "lo2"), "Q": ("lo1", "lo3")}
BB = {"I": ("bip", "bim"), "Q": ("bqp", "bqm")}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *layer))


def vwire(cell, layer, x, y0, y1, w):
    rect(cell, layer, x - w / 2, y0, x + w / 2, y1)


def hwire(cell, layer, x0, x1, y, w):
    rect(cell, layer, x0, y - w / 2, x1, y + w / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=25))


def cuts(cell, layer, x, y, nx, ny):
    """an nx x ny array of the cut above metal layer at its pitch, centred; returns the count"""
    cut, a, p = CUTS[layer][:3]
    for ix in range(nx):
        for iy in range(ny):
            cx, cy = x + (ix - (nx - 1) / 2) * p, y + (iy - (ny - 1) / 2) * p
            rect(cell, cut, cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2)
    return nx * ny


def stack(cell, x, y, lo, hi):
    """one cut on each level from metal lo up to metal hi, with pads on the metals in between"""
    levels = METALS[METALS.index(lo):METALS.index(hi)]
    for i, m in enumerate(levels):
        cuts(cell, m, x, y, 1, 1)
        if i > 0:
            pad = max(CUTS[levels[i - 1]][4], CUTS[m][3])
            rect(cell, m, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def ptap(cell, x0, y0, x1, y1):
    """substrate tie: p+ active under Metal1, a column of contacts"""
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    rect(cell, M1, x0, y0, x1, y1)
    n = int((y1 - y0 - 0.46) / 0.36) + 1
    for i in range(n):
        yc = (y0 + y1) / 2 + (i - (n - 1) / 2) * 0.36
        rect(cell, CONT, (x0 + x1) / 2 - 0.08, yc - 0.08, (x0 + x1) / 2 + 0.08, yc + 0.08)


def slot_x(k):
    """origin of the unit in slot k: 1..8 the quad, 0 and 9 the dummies"""
    if k <= 4:
        return -GAP / 2 - UNIT_W - (4 - k) * PITCH
    return GAP / 2 + (k - 5) * PITCH


def lo_track(line, k):
    """the two lo lines of a quad swap tracks at the middle: line 0 on the near track left and the
    far track right, line 1 the other way. so each line has four short gate straps and four long
    ones, one of each in every switch, and each crosses the other's long straps alike"""
    return Y_LO[(line + (k > 4)) % 2]


def gate_bar(cell, x0, s):
    """poly bar joining the four fingers beyond the active's far end, three contacts, a Metal1 bar"""
    yb = s * (YA + FINGER)
    rect(cell, POLY, x0 + 0.34, yb + s * 0.18, x0 + 2.0, yb + s * 0.75)
    for dx in (0.66, 1.17, 1.68):
        rect(cell, CONT, x0 + dx - 0.08, yb + s * 0.46, x0 + dx + 0.08, yb + s * 0.62)
    rect(cell, M1, x0 + 0.45, yb + s * 0.33, x0 + 1.89, yb + s * 0.80)


def unit(cell, dev, x0, s, y_gate, inner, outer):
    """one switch half; s = +1: I row above the axis, -1: Q row below, mirrored. every stripe gets
    Metal1 widened, Via1 along it and a Metal2 strap over the whole finger, and N_V2 cuts up to its
    line; the gate bar's two straps go on to its lo track"""
    cell.add(gdstk.Reference(dev, (x0, s * YA), x_reflection=s < 0))
    y0 = s * YA
    for dx, t in [(d, LINE_T[outer]) for d in OUTER] + [(d, LINE_T[inner]) for d in INNER]:
        x = x0 + dx
        rect(cell, M1, x - 0.105, y0 + s * 0.05, x + 0.105, y0 + s * (FINGER - 0.05))
        for k in range(int((FINGER - 0.4) / 0.48) + 1):
            yv = y0 + s * (0.1 + 0.48 * k)
            rect(cell, V1, x - 0.095, yv, x + 0.095, yv + s * 0.19)
        vwire(cell, M2, x, y0 + s * 0.05, y0 + s * (FINGER - 0.05), 0.22)
        cuts(cell, M2, x, s * (YA + t), 1, N_V2)
    gate_bar(cell, x0, s)
    yb = s * (YA + FINGER)
    for dx in INNER:
        rect(cell, V1, x0 + dx - 0.095, yb + s * 0.445, x0 + dx + 0.095, yb + s * 0.635)
        vwire(cell, M2, x0 + dx, yb + s * 0.38, s * (y_gate + 0.3), 0.22)
        cuts(cell, M2, x0 + dx, s * y_gate, 1, 1)


def dummy(cell, dev, x0, s, side):
    """end dummy, every terminal on the row-end substrate tie: the end units see a neighbour as
    the others do"""
    cell.add(gdstk.Reference(dev, (x0, s * YA), x_reflection=s < 0))
    gate_bar(cell, x0, s)
    y0, yb = s * YA, s * (YA + FINGER)
    for dx in OUTER + INNER:
        rect(cell, M1, x0 + dx - 0.08, y0 - s * 0.55, x0 + dx + 0.08, y0 + s * 0.3)
    xt = x0 - 0.66 if side < 0 else x0 + UNIT_W + 0.66
    rect(cell, M1, xt, y0 - s * 0.55, x0 + 2.27 if side < 0 else x0 + 0.07, y0 - s * 0.25)
    rect(cell, M1, xt, yb + s * 0.33, x0 + 1.89 if side < 0 else x0 + 0.45, yb + s * 0.80)


def lines(cell, s):
    """the row's six lines over its fingers; the signal lines doubled on Metal4, Via3 columns in the
    gaps between units. returns the Via3 count of one line"""
    x0, x1 = slot_x(0), slot_x(9) + UNIT_W
    gaps = [slot_x(k) + UNIT_W + (slot_x(k + 1) - slot_x(k) - UNIT_W) / 2 for k in range(9)]
    gaps += [-1.0, 1.0]
    n = 0
    for key, t in LINE_T.items():
        y = s * (YA + t)
        if isinstance(key, str) and key.startswith("gnd"):
            hwire(cell, M3, -X_TIE - 0.3, X_TIE + 0.3, y, 0.9)
            for x in (-X_TIE, X_TIE):
                stack(cell, x, y, M1, M3)
            continue
        hwire(cell, M3, x0, x1, y, LINE_W)
        hwire(cell, M4, x0, x1, y, LINE_W)
        n = sum(cuts(cell, M3, x, y, 1, 5) for x in gaps)
    return n


def half(cell, dev, q):
    """one quad with its lines; s = +1 for I (above the axis), -1 for Q"""
    s = -1 if q == "Q" else 1
    for k in range(1, 9):
        line, inner, outer = NETS[q][ORDER[k - 1]]
        unit(cell, dev, slot_x(k), s, lo_track(line, k), inner, BB[q].index(outer))
    for k, side in ((0, -1), (9, 1)):
        dummy(cell, dev, slot_x(k), s, side)
    n_v3 = lines(cell, s)
    # lo lines and their twist: line 0 all on Metal3, line 1 bridges it on Metal4
    x_lo = slot_x(1) + INNER[0] - 0.4, slot_x(8) + INNER[1] + 0.4
    near, far = s * Y_LO[0], s * Y_LO[1]
    hwire(cell, M3, x_lo[0], 0.35, near, W_LO)
    rect(cell, M3, -0.35, near, 0.35, far)
    hwire(cell, M3, -0.35, x_lo[1], far, W_LO)
    hwire(cell, M3, x_lo[0], -0.75, far, W_LO)
    hwire(cell, M3, 0.75, x_lo[1], near, W_LO)
    cuts(cell, M3, -0.925, far, 1, 1)
    cuts(cell, M3, 0.925, near, 1, 1)
    mid = (near + far) / 2
    rect(cell, M4, -1.15, mid - s * 0.3, -0.7, far + s * 0.35)
    rect(cell, M4, -1.15, mid - 0.3, 1.15, mid + 0.3)
    rect(cell, M4, 0.7, near - s * 0.35, 1.15, mid + s * 0.3)
    # lo exits, each from its line's near-track half; each crosses the other's far half once
    for x in (-X_LO_EXIT, X_LO_EXIT):
        cuts(cell, M2, x, near, 2, 1)
        vwire(cell, M2, x, near - s * 0.35, s * (Y_RING - 0.8), 0.8)
    return n_v3


def ends(cell, s, q):
    """row ends: bb+ and sp out to the left, bb- and sm to the right, on Metal3 and Metal4 both.
    the baseband lines go up to TopMetal1 beside the row and on into their mims; sp and sm go up to
    Metal5 tabs of the coupling mims' bottom plates. returns the cut counts of a riser and a tab"""
    for side in (-1, 1):
        bb = s * (YA + LINE_T[0 if side < 0 else 1])
        ys = s * (YA + LINE_T["sp" if side < 0 else "sm"])
        x_row = side * (slot_x(9) + UNIT_W - 0.5)
        # baseband: to the riser, 6 x 5 Via4, 3 x 3 TopVia1, a 3.4 um TopMetal1 riser
        xr = side * X_BB
        for m in (M3, M4):
            hwire(cell, m, x_row, xr + side * 1.5, bb, LINE_W)
        cuts(cell, M3, xr, bb, 1, 5)
        n_v4 = cuts(cell, M4, xr, bb, 6, 5)
        rect(cell, M5, xr - 1.5, bb - 1.3, xr + 1.5, bb + 1.3)
        n_tv1 = cuts(cell, M5, xr, bb, 3, 3)
        # both risers start beside bb+: the left one crosses sp on its way, the right one sm
        vwire(cell, TM1, xr, s * (YA + LINE_T[0] - 1.7), s * (Y_CB + 1.5), 3.4)
        # sp/sm: to the coupling mim's tab, 12 x 5 Via4
        xc = side * (CC_X - 3.0)
        for m in (M3, M4):
            hwire(cell, m, x_row, xc + side * 2.9, ys, LINE_W)
        for x in (side * (X_BB + 2.0), xc):
            cuts(cell, M3, x, ys, 1, 5)
        n_tab = cuts(cell, M4, xc, ys, 12, 5)
    return n_v4, n_tv1, n_tab


def main():
    lib = gdstk.Library("mixer", unit=1e-6, precision=5e-9)
    dev = pcell.fetch(lib, DEVICES, PCELL_DIR, "mix")
    top = lib.new_cell("mixer")

    for q in ("I", "Q"):
        n_line_v3 = half(top, dev["sw"], q)
        riser = ends(top, -1 if q == "Q" else 1, q)
    # row-end substrate ties, one strip each side through both rows, up on Metal2 to the gnd sheets
    y_tie = YA + FINGER + 0.8
    for side in (-1, 1):
        x = side * X_TIE
        ptap(top, x - 0.3, -y_tie, x + 0.3, y_tie)
        for s in (-1, 1):
            vwire(top, M2, x, s * (YA + LINE_T["gnd1"]), s * (Y_GUARD - 0.3), 0.6)
            stack(top, x, s * (Y_GUARD - 0.7), M2, M5)
    label(top, M3, "sp", -CC_X + 3.0, YA + LINE_T["sp"])
    label(top, M3, "sm", CC_X - 3.0, YA + LINE_T["sm"])

    # coupling mims: top plate (first pin) on the lnta's high-impedance output, bottom plate (Metal5,
    # the plate with the substrate capacitance) on the low-impedance switch side, where its tens of
    # fF take a negligible share of the signal current
    for side, name in ((-1, "inp"), (1, "inm")):
        x0 = side * CC_X - (CC if side < 0 else 0)
        top.add(gdstk.Reference(dev["cc"], (x0, -CC / 2)))
        y_tab = YA + LINE_T["sm"] + 1.3            # the same tab on both sides
        rect(top, M5, side * CC_X, -y_tab, side * (CC_X - 6.0), y_tab)
        label(top, TM1, name, x0 + CC / 2, 0.0)

    # baseband mims, two halves a node, on one grounded Metal5 sheet (their bottom plates): their
    # substrate capacitance is then gnd to gnd, and the sheet covers the lo exits
    for s, (left, right) in ((1, BB["I"]), (-1, BB["Q"])):
        y0 = Y_CB if s > 0 else -Y_CB - CB
        for side, name in ((-1, left), (1, right)):
            for x in (side * (CB_GAP / 2), side * (CB_GAP / 2 + CB + CB_PAIR_GAP)):
                top.add(gdstk.Reference(dev["cb"], (x if side > 0 else x - CB, y0)))
            # the halves' top plates joined across their gap
            xg = side * (CB_GAP / 2 + CB + CB_PAIR_GAP / 2)
            rect(top, TM1, xg - 2.0, y0 + CB / 2 - 10.0, xg + 2.0, y0 + CB / 2 + 10.0)
            label(top, TM1, name, side * (CB_GAP / 2 + 1.5 * CB + CB_PAIR_GAP), y0 + CB / 2)
        rect(top, M5, -X_RING + 0.3, s * (Y_GUARD - 1.1), X_RING - 0.3, s * (Y_RING + 0.3))
        for side in (-1, 1):
            x0, x1 = side * (CC_X - 3.3), side * (CC_X + CC + 1.0)
            hwire(top, TM1, x0, x1, s * Y_GUARD, 1.66)
            for k in range(int(abs(x1 - x0) / 5.0)):
                cuts(top, M5, x0 + side * (2.0 + 5.0 * k), s * Y_GUARD, 1, 1)
        # the sheet down to the tap ring, away from the lo crossings
        for k in range(-11, 12):
            if k:
                stack(top, k * 10.0, s * Y_RING, M2, M5)
    # lo pins beyond the ring, on Metal3 over it
    for s, q in ((1, "I"), (-1, "Q")):
        for i, x in enumerate((-X_LO_EXIT, X_LO_EXIT)):
            cuts(top, M2, x, s * (Y_RING - 1.4), 1, 2)
            vwire(top, M3, x, s * (Y_RING - 1.9), s * (Y_RING + 1.3), 0.8)
            label(top, M3, LO[q][i], x, s * (Y_RING + 1.0))

    ring(top, -X_RING, -Y_RING, X_RING, Y_RING)
    label(top, M2, "gnd", -X_RING, 0.0)
    # no chip fill near the switches, the lo exits and under the coupling mims (sp, sm)
    rect(top, NO_METAL_FILL, -CC_X - CC - 0.6, -CC / 2 - 0.6, CC_X + CC + 0.6, CC / 2 + 0.6)

    feeds(n_line_v3, *riser)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib.write_gds(OUT)


def feeds(n_line_v3, n_v4, n_tv1, n_tab):
    """series resistance of one switch's path at the high corner, from the coupling mim's plate to
    its baseband mim's plate (Metal3 and Metal4 lines in parallel)"""
    r1, r2 = FINGER / 0.21 * RS_M1, FINGER / 0.22 * RS_MX
    stripe = r1 * r2 / (r1 + r2) / 3           # a stripe fed along its length, bound
    # each switch is two halves in parallel: two inner stripes and 2 x N_V2 cuts a half; three
    # outer stripes (the end ones half used) and 3 x N_V2 cuts
    inner = (stripe / 2 + R_VIA / (2 * N_V2)) / 2
    outer = (stripe / 2.5 + R_VIA / (3 * N_V2)) / 2
    # along the lines: a switch's two halves lie at mirror places, so their mean distance from
    # either row end is half the row, for every switch (common centroid)
    line = (slot_x(9) + UNIT_W) / LINE_W * RS_MX / 2
    tab = (CC_X - 3.0 - slot_x(9) - UNIT_W) / LINE_W * RS_MX / 2 + R_VIA / n_tab
    riser = (X_BB - slot_x(9) - UNIT_W) / LINE_W * RS_MX / 2 + R_VIA / n_v4 + R_TV1 / n_tv1
    riser += (Y_CB - YA) / 3.4 * RS_TM1
    total = inner + outer + 2 * line + tab + riser
    print(f"one switch's path at the high corner (ohm): stripes and Via2 {inner:.2f} on the sp/sm side, "
          f"{outer:.2f} on the baseband side; lines 2 x {line:.2f}; sp/sm tab {tab:.2f}; baseband riser "
          f"{riser:.2f}; in all {total:.2f}. Via3 between each line's two metals: {n_line_v3}")


def ring(cell, x0, y0, x1, y1):
    """substrate tap ring centred on the box: 0.6 um of p+ under Metal1 and Metal2, Via1 every 2 um"""
    h = 0.3
    for a, b, c, d in ((x0 - h, y0 - h, x1 + h, y0 + h), (x0 - h, y1 - h, x1 + h, y1 + h),
                       (x0 - h, y0 - h, x0 + h, y1 + h), (x1 - h, y0 - h, x1 + h, y1 + h)):
        rect(cell, ACTIV, a, b, c, d)
        rect(cell, PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        rect(cell, M1, a, b, c, d)
        rect(cell, M2, a, b, c, d)
        along_x = c - a > d - b
        n = int(((c - a) if along_x else (d - b)) / 0.4) - 3
        for k in range(n):
            t = 0.8 + 0.4 * k
            x, y = (a + t, (b + d) / 2) if along_x else ((a + c) / 2, b + t)
            rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            if k % 5 == 0:
                rect(cell, V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


if __name__ == "__main__":
    main()
