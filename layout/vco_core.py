"""vco_core layout from the kit's SG13_dev PCells: `$PYTHON_EXE layout/vco_core.py`."""
import os
import sys

KL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KL, os.path.join(KL, "pycell4klayout-api/source/python")]
try:
    import pya as db
except ImportError:
    import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), m2=(10, 0), psd=(14, 0),
              v1=(19, 0), v2=(29, 0), m3=(30, 0), nwell=(31, 0), v3=(49, 0), m4=(50, 0),
              v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0),
              m1pin=(8, 2), m2pin=(10, 2), m3pin=(30, 2), m1txt=(8, 25), m2txt=(10, 25),
              m3txt=(30, 25))

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("vco_core")
L = {k: ly.layer(*v) for k, v in LAYERS.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


# devices

_cells = {}


class Dev:
    """A placed PCell, with its Metal1 strips and gate fingers as boxes in the top cell."""

    def __init__(self, kind, x, y, mirror=False, **p):
        key = (kind, tuple(sorted(p.items())))
        if key not in _cells:
            _cells[key] = ly.create_cell(kind, "SG13_dev", p)
            if _cells[key] is None:
                sys.exit(f"vco_core.py: SG13_dev gave no {kind} cell for {p}")
        cell = _cells[key]
        t = db.DCplxTrans(1, 180, True, x, y) if mirror else db.DCplxTrans(1, 0, False, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        self.strips, self.fingers = [], []
        if kind in ("nmos", "pmos"):
            for lay, out in ((L["m1"], self.strips), (L["poly"], self.fingers)):
                r = db.Region(cell.begin_shapes_rec(lay))
                r.merge()
                for poly in r.each():
                    b = poly.bbox().to_dtype(ly.dbu).transformed(t)
                    out.append(b)
            self.strips.sort(key=lambda b: b.center().x)
            self.fingers.sort(key=lambda b: b.center().x)
            if mirror:  # strip 0 stays the one nearest the stage axis
                self.strips.reverse()
                self.fingers.reverse()
        self.box = cell.dbbox().transformed(t)
        if kind == "cmim":
            self.tm1 = cell.dbbox_per_layer(L["tm1"]).transformed(t)


def mos(kind, w, l, ng, x, y, mirror):
    return Dev(kind, x, y, mirror, model="sg13_lv_" + kind, w=f"{w}u", l=f"{l}u", ng=str(ng))


# wires and vias

W2 = 0.20  # Metal2..4 wire width
P = 0.52   # track pitch: a 0.40 stack pad beside a track keeps 0.22


def via1(x, y):
    box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m1", x - 0.16, y - 0.20, x + 0.16, y + 0.20)


def via2(x, y):
    box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pad(layer, x, y):
    box(layer, x - 0.20, y - 0.20, x + 0.20, y + 0.20)


def stack(x, y, lo, hi):
    """vias from metal lo to metal hi (1..5) at one point, each inner metal a 0.40 pad"""
    for m in range(lo, hi):
        box({1: "v1", 2: "v2", 3: "v3", 4: "v4"}[m], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in range(lo, hi + 1):
        pad(f"m{m}", x, y)


def hwire(layer, y, x0, x1, w=W2):
    box(layer, min(x0, x1) - 0.15, y - w / 2, max(x0, x1) + 0.15, y + w / 2)


def vwire(layer, x, y0, y1, w=W2):
    box(layer, x - w / 2, min(y0, y1) - 0.15, x + w / 2, max(y0, y1) + 0.15)


def strip_to(d, i, y):
    """extend strip i of device d in Metal1 to reach y, and drop a Via1 there"""
    s = d.strips[i]
    box("m1", s.left, min(s.bottom, y - 0.2), s.right, max(s.top, y + 0.2))
    via1(s.center().x, y)
    return s.center().x


def gate(d, side, dx=0.0):
    """poly bar and contact beyond the active on side +1 (top) or -1 (bottom); returns the pad"""
    f = d.fingers
    ya = max(b.top for b in f) - 0.18 if side > 0 else min(b.bottom for b in f) + 0.18
    xc = (f[0].center().x + f[-1].center().x) / 2 + dx
    yc = ya + side * 0.50
    for b in f:
        box("poly", b.left, ya + side * 0.10, b.right, ya + side * 0.34)
    box("poly", min(f[0].left, f[-1].left, xc - 0.18), ya + side * 0.32,
        max(f[0].right, f[-1].right, xc + 0.18), ya + side * 0.68)
    box("cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    box("m1", xc - 0.20, yc - 0.20, xc + 0.20, yc + 0.20)
    return xc, yc


def stub(x, y0, y1):
    """Metal1 from a gate pad to a Metal2 track, with the Via1"""
    box("m1", x - 0.16, min(y0, y1), x + 0.16, max(y0, y1))
    via1(x, y1)


def label(net, layer, x, y):
    top.shapes(L[layer + "pin"]).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(L[layer + "txt"]).insert(db.DText(net, db.DTrans(x, y)))


# floorplan (um): rows from bottom to top

COL = 0.81 + 0.45          # latch-row column pitch
GAP = 0.60                 # between the halves of a stage, and between stages
HALF = GAP / 2 + 4 * COL + 0.81
PITCH = 2 * HALF + GAP     # stage pitch; half pitch PITCH / 2
NT1 = 0.0                  # top of the N1 (latch NMOS) actives
BP = 0.7                   # band track pitch: lateral coupling between latch nodes dominates their load
PB1 = NT1 + 0.5 + 5 * BP + 0.5  # bottom of the P1 (latch PMOS) actives
NT2 = NT1 - 3.2            # top of N2 (I2 and footers)
NB2 = NT2 - 4.0
YG2 = NB2 - 0.5            # N2 gate pads, vn2 track
YENA = YG2 - P
YB = [YENA - 0.8 - (3 - i) * P for i in range(4)]  # b0..b3 tracks (b3 on top)
NT3 = YB[0] - 0.6 - 0.5    # top of N3 (bank switches, gate pads 0.5 above)
NB3 = NT3 - 1.5
SLOT_N3 = [NB3 - 0.3 - j * P for j in range(4)]  # bank plates c0..c3 land here
YPB = SLOT_N3[3] - 0.45 - 0.78  # ptap bottom edge
PB2 = PB1 + 3.0 + 0.6      # bottom of P2 (I1 and headers)
PT2 = PB2 + 2.0
YGP2 = PT2 + 0.5           # P2 gate pads, vp1 track
YENB2 = YGP2 + P

SLOT_N = [NT1 - 0.15 - i * P for i in range(5)]  # N1: latch, na, vss, s4d, enb
SLOT_P = [PB1 + 0.15 + i * P for i in range(5)]  # P1: latch, pa, vdd, s1s, ena
BAND = [NT1 + 0.5 + i * BP for i in range(6)]    # latch-node tracks between N1 and P1
SLOT_N2 = [NT2 - 0.4 - i * P for i in range(3)]  # s4d, s4f, vss
SLOT_P2 = [PB2 + 0.4 + i * P for i in range(3)]  # s1s, h1p, vdd

X0 = 6.0                   # axis of stage 1 (the en buffer lies left of it)
STAGE_AXES = [X0 + k * PITCH for k in range(3)]
# halves left to right: A1 B1 B2 A2 A3 B3 (stage 2 mirrored), so each link spans few halves
HALVES = [(0, "A", -1), (0, "B", +1), (1, "B", -1), (1, "A", +1), (2, "A", -1), (2, "B", +1)]
OUTP = ["p1", "p2", "op"]
OUTN = ["n1", "n2", "on"]
INP = ["on", "p1", "p2"]
INN = ["op", "n1", "n2"]

# banks: (bit, cap w, cap l, switch w), as in the schematic's vco_core_bank1..3
BANKS = [[(1, 2, 4.5, 0.56), (2, 2, 6.75, 0.84), (3, 4, 6.75, 1.69)],
         [(0, 2, 2.25, 0.28), (1, 2, 2.25, 0.28), (2, 2, 6.75, 0.84), (3, 2, 12.38, 1.55)],
         [(0, 2, 2.25, 0.28), (1, 2, 2.25, 0.28), (2, 2, 4.5, 0.56), (3, 4, 6.75, 1.69)]]
PLATE_DX = {0: -1.45, 1: 0.84, 2: -0.84, 3: 1.45}  # plate drops; the long ones (2, 3) apart
Y_ISL = (NT1 + PB1) / 2    # the top plates' via stack onto the latch node
# each bank's caps stack down from the band, longest first, over the NMOS rows and the switches,
# so that their bottom plates drop only a short way to the switches (not across the band)
# Keep the Metal5 bottom plates 0.24 um apart, not the 0.21 of M5.b: both are wider than 0.39 um
# over a run above 1 um (M5.e), which the kit's KLayout deck does not report.
CAP_Y = []
for bank in BANKS:
    ys, down = {}, Y_ISL - 0.31 - 0.21 - 0.6
    for j, (_, _, cl, _) in sorted(enumerate(bank), key=lambda e: -e[1][2]):
        ys[j] = down - cl
        down -= cl + 0.6 + 0.24 + 0.6  # plate margin, M5.e space, plate margin
    CAP_Y.append(ys)

# band tracks in phase order (60 degrees apart), alternating Metal2 and Metal3, so that tracks
# on one layer lie two pitches apart and no complementary pair runs side by side
BAND_Y = {net: BAND[i] for i, net in enumerate(["p1", "p2", "op", "n1", "n2", "on"])}
BAND_M = {net: 2 + i % 2 for i, net in enumerate(["p1", "p2", "op", "n1", "n2", "on"])}

tracks = {}     # net -> x of each pin on its band track
slot_runs = {}  # (row, slot) or ("g"/"b", net) -> x of each pin on that run
latch_x = {}    # net -> x of its Metal4 column
band_taps = []  # x of the band strips' contacts


def run(key, x):
    slot_runs.setdefault(key, []).append(x)


# one half of a stage: columns c0..c4 in N1 and P1, current sources in N2 and P2

def half(k, side, sgn):
    ax = STAGE_AXES[k]
    ab = side
    out = OUTP[k] if ab == "A" else OUTN[k]
    other = OUTN[k] if ab == "A" else OUTP[k]
    inp = INN[k] if ab == "A" else INP[k]

    def cx(c):  # left edge (right edge when mirrored) of column c
        return ax + sgn * (GAP / 2 + c * COL)

    m = sgn < 0
    caps = []

    def at(c, kind, w, l, ng, yref, topalign):
        y = yref - w / ng if topalign else yref
        x = cx(c)
        return mos(kind, w, l, ng, x, y, m)

    # N1, top-aligned at NT1; strips listed nearest the axis first. The latch node's drains
    # (c0 to c3) face the node's column c2, so its rows' Metal3 runs are short.
    nd = at(1, "nmos", 0.35, 0.13, 1, NT1, True)      # strips: na, out
    ns = at(2, "nmos", 2.5, 0.13, 1, NT1, True)       # out, s4d
    nh = at(3, "nmos", 0.3, 0.13, 1, NT1, True)       # out, vss  (hold or dummy)
    ni = at(4, "nmos", 0.35, 0.13, 1, NT1, True)      # na, vss
    # P1, bottom-aligned at PB1
    pd = at(1, "pmos", 3.0, 0.13, 1, PB1, False)      # pa, out
    ps = at(2, "pmos", 0.3, 0.13, 1, PB1, False)      # out, s1s
    ph = at(3, "pmos", 0.3, 0.13, 1, PB1, False)      # out, vdd (hold or dummy)
    pi = at(4, "pmos", 3.0, 0.13, 1, PB1, False)      # pa, vdd
    extra = k == 0
    if extra:  # stage 1's stronger holds and their dummies
        nx = at(0, "nmos", 0.5, 0.13, 1, NT1, True)   # vss, out
        px = at(0, "pmos", 1.0, 0.13, 1, PB1, False)  # vdd, out

    # latch node: N1 and P1 slot 0 in Metal3, joined by Metal4 at column c2
    xl = ns.fingers[0].center().x
    drains = [(nd, 1, SLOT_N[0]), (ns, 0, SLOT_N[0]), (nh, 0, SLOT_N[0]),
              (pd, 1, SLOT_P[0]), (ps, 0, SLOT_P[0]), (ph, 0, SLOT_P[0])]
    if extra:
        drains += [(nx, 1, SLOT_N[0]), (px, 1, SLOT_P[0])]
    for y in (SLOT_N[0], SLOT_P[0]):
        xs = []
        for d, i, yd in drains:
            if yd == y:
                xs.append(strip_to(d, i, y))
                pad("m2", xs[-1], y)
                via2(xs[-1], y)
        hwire("m3", y, min(xs + [xl]), max(xs + [xl]))
        stack(xl, y, 3, 4)
    vwire("m4", xl, SLOT_N[0], SLOT_P[0])
    stack(xl, BAND_Y[out], BAND_M[out], 4)
    tracks.setdefault(out, []).append(xl)
    latch_x[out] = xl

    # inner nodes na, pa
    a = strip_to(nd, 0, SLOT_N[1]); b = strip_to(ni, 0, SLOT_N[1])
    hwire("m2", SLOT_N[1], a, b)
    a = strip_to(pd, 0, SLOT_P[1]); b = strip_to(pi, 0, SLOT_P[1])
    hwire("m2", SLOT_P[1], a, b)
    # supplies on slot 2 (one run along each row)
    run(("n", 2), strip_to(ni, 1, SLOT_N[2]))
    run(("n", 2), strip_to(nh, 1, SLOT_N[2]))
    run(("p", 2), strip_to(pi, 1, SLOT_P[2]))
    run(("p", 2), strip_to(ph, 1, SLOT_P[2]))
    if extra:
        run(("n", 2), strip_to(nx, 0, SLOT_N[2]))
        run(("p", 2), strip_to(px, 0, SLOT_P[2]))

    # gates in the band: c1 (cross-coupled) and c2, c4 (input), NMOS pad to PMOS pad in Metal1
    for nn, pp, net in ((nd, pd, other), (ni, pi, inp), (ns, ps, inp)):
        xg, y0 = gate(nn, +1)
        _, y1 = gate(pp, -1)
        box("m1", xg - 0.10, y0, xg + 0.10, y1)
        via1(xg, BAND_Y[net])
        if BAND_M[net] == 3:
            pad("m2", xg, BAND_Y[net])
            via2(xg, BAND_Y[net])
        tracks.setdefault(net, []).append(xg)

    # holds and dummies: gate pads on the far side, offset away from the supply strip (strip
    # 1 is the outer one); a dummy's pad joins that strip, a hold's goes to its en track
    off = 0.30 * (1 if not m else -1)
    band_taps.extend([cx(3) + sgn * 0.405] + ([cx(0) + sgn * 0.405] if not extra else []))
    holds = [(nh, -1, 1, "n"), (ph, +1, 1, "p")] + ([(nx, -1, 0, "n"), (px, +1, 0, "p")] if extra else [])
    for dev, s, sup_i, row in holds:
        xg, yg = gate(dev, s, dx=off if sup_i == 0 else -off)
        if (ab == "A") == (row == "n"):  # A: NMOS dummy, PMOS hold; B: the other way round
            sx = dev.strips[sup_i].center().x
            box("m1", min(sx, xg), yg - 0.20, max(sx, xg), yg + 0.20)
        else:
            stub(xg, yg, SLOT_N[4] if row == "n" else SLOT_P[4])
            run((row, 4), xg)

    # N2: I2 sink (4 fingers) then the footer (2 fingers); P2: I1 source (2 fingers) then header
    i2 = mos("nmos", 16, 0.5, 4, cx(0), NB2, m)
    f2x = cx(0) + sgn * (3.82 + 0.45)
    f2 = mos("nmos", 8, 0.13, 2, f2x, NB2, m)
    s4d = [strip_to(i2, j, SLOT_N2[0]) for j in (0, 2, 4)]
    s4f = [strip_to(i2, j, SLOT_N2[1]) for j in (1, 3)] + [strip_to(f2, 1, SLOT_N2[1])]
    hwire("m2", SLOT_N2[0], min(s4d), max(s4d))
    hwire("m2", SLOT_N2[1], min(s4f), max(s4f))
    for j in (0, 2):
        run(("n2", 2), strip_to(f2, j, SLOT_N2[2]))
    # s4d up to the switch in N1 (column c2) in Metal3
    xsd = strip_to(ns, 1, SLOT_N[3])
    xv = s4d[-1]
    hwire("m2", SLOT_N[3], xsd, xv)
    vwire("m3", xv, SLOT_N2[0], SLOT_N[3])
    via2(xv, SLOT_N2[0])
    via2(xv, SLOT_N[3])
    xg, yg = gate(i2, -1)
    via1(xg, YG2)
    run(("g", "vn2"), xg)
    xg, yg = gate(f2, -1)
    stub(xg, yg, YENA)
    run(("g", "ena"), xg)

    i1 = mos("pmos", 4, 0.5, 2, cx(0), PB2, m)
    h1x = cx(0) + sgn * (2.06 + 0.45)
    h1 = mos("pmos", 2, 0.13, 1, h1x, PB2, m)
    s1s_top = [strip_to(i1, j, SLOT_P2[0]) for j in (0, 2)]
    h1p = [strip_to(i1, 1, SLOT_P2[1]), strip_to(h1, 0, SLOT_P2[1])]
    hwire("m2", SLOT_P2[0], min(s1s_top), max(s1s_top))
    hwire("m2", SLOT_P2[1], min(h1p), max(h1p))
    run(("p2", 2), strip_to(h1, 1, SLOT_P2[2]))
    xss = strip_to(ps, 1, SLOT_P[3])
    xv = s1s_top[-1]
    hwire("m2", SLOT_P[3], xss, xv)
    vwire("m3", xv, SLOT_P[3], SLOT_P2[0])
    via2(xv, SLOT_P2[0])
    via2(xv, SLOT_P[3])
    xg, yg = gate(i1, +1)
    via1(xg, YGP2)
    run(("g", "vp1"), xg)
    xg, yg = gate(h1, +1, dx=-off)
    stub(xg, yg, YENB2)
    run(("g", "enb"), xg)

    # band bank: switches in N3 (gate pads up to the b tracks), caps over the half
    for j, (bit, cw, cl, sw) in enumerate(BANKS[k]):
        d = at(j, "nmos", sw, 0.13, 1, NT3, True)
        xg, yg = gate(d, +1)
        stub(xg, yg, YB[bit])
        run(("b", bit), xg)
        # source down to the ptap ring in Metal2: no vss strip beside the drain's Metal1
        sd, ss = (1, 0) if j == 0 else (0, 1)  # the first switches' sources face across the axis
        ys = round((d.strips[ss].bottom + d.strips[ss].top) / 2, 2)
        xs = strip_to(d, ss, ys)
        vwire("m2", xs, ys, YPB + 0.39)
        via1(xs, YPB + 0.39)
        xd = strip_to(d, sd, SLOT_N3[j])
        xp = xl + sgn * PLATE_DX[bit]
        pad("m2", xd, SLOT_N3[j])
        via2(xd, SLOT_N3[j])
        hwire("m3", SLOT_N3[j], xd, xp)
        stack(xp, SLOT_N3[j], 3, 4)
        mim_y0 = CAP_Y[k][j]
        caps.append(Dev("cmim", xl - cw / 2, mim_y0, model="cap_cmim", w=f"{cw}u", l=f"{cl}u"))
        yv = mim_y0 - 0.3  # plate contact on the edge nearer the switches
        if mim_y0 + cl / 2 < SLOT_N3[j]:
            yv = mim_y0 + cl + 0.3
        stack(xp, yv, 4, 5)
        # a short drop is as wide as its pads: no M4.b notch
        vwire("m4", xp, SLOT_N3[j], yv, w=0.4 if abs(yv - SLOT_N3[j]) < 0.8 else W2)
    box("tm1", xl - 0.82, min([c.tm1.bottom for c in caps] + [Y_ISL - 0.82]),
        xl + 0.82, max([c.tm1.top for c in caps] + [Y_ISL + 0.82]))
    # top plate down to the latch node's Metal4
    box("v4", xl - 0.095, Y_ISL - 0.095, xl + 0.095, Y_ISL + 0.095)
    pad("m4", xl, Y_ISL)
    box("m5", xl - 0.31, Y_ISL - 0.31, xl + 0.31, Y_ISL + 0.31)
    box("tv1", xl - 0.21, Y_ISL - 0.21, xl + 0.21, Y_ISL + 0.21)
    return xl


for k, side, sgn in HALVES:
    half(k, side, sgn)

# band tracks, the outp and outn of each stage drawn to the same length
for pnet, nnet in zip(OUTP, OUTN):
    lp = max(tracks[pnet]) - min(tracks[pnet])
    ln = max(tracks[nnet]) - min(tracks[nnet])
    for net, other_len in ((pnet, ln), (nnet, lp)):
        x0, x1 = min(tracks[net]), max(tracks[net])
        more = max(0.0, other_len - (x1 - x0))
        if x1 + more < STAGE_AXES[-1] + HALF:
            x1 += more
        else:
            x0 -= more
        hwire(f"m{BAND_M[net]}", BAND_Y[net], x0, x1)

# en buffer, left of stage 1: e1 (en -> enb), e2 (enb -> ena)
XS1 = STAGE_AXES[0] - HALF          # left edge of stage 1
xe2 = XS1 - GAP - 0.81
xe1 = xe2 - COL
e1n = mos("nmos", 0.5, 0.13, 1, xe1, NT1 - 0.5, False)   # vss, enb
e1p = mos("pmos", 1.0, 0.13, 1, xe1, PB1, False)        # vdd, enb
e2n = mos("nmos", 0.5, 0.13, 1, xe2, NT1 - 0.5, False)   # ena, vss
e2p = mos("pmos", 1.0, 0.13, 1, xe2, PB1, False)        # ena, vdd
for nn, pp in ((e1n, e1p), (e2n, e2p)):
    xg, y0 = gate(nn, +1)
    _, y1 = gate(pp, -1)
    box("m1", xg - 0.10, y0, xg + 0.10, y1)
x_en = e1n.fingers[0].center().x
x_enb_gate = e2n.fingers[0].center().x
run(("n", 2), strip_to(e1n, 0, SLOT_N[2]))
run(("n", 2), strip_to(e2n, 1, SLOT_N[2]))
run(("p", 2), strip_to(e1p, 0, SLOT_P[2]))
run(("p", 2), strip_to(e2p, 1, SLOT_P[2]))
x_enb = strip_to(e1n, 1, SLOT_N[0])
strip_to(e1p, 1, SLOT_P[0])
x_ena = strip_to(e2n, 0, SLOT_N[0])
strip_to(e2p, 0, SLOT_P[0])
for x in (x_enb, x_ena):
    for y in (SLOT_N[0], SLOT_P[0]):
        via2(x, y)
        pad("m2", x, y)
# enb: N1 holds (slot 4), the headers' track over P2, and e2's gate in the band
vwire("m3", x_enb, SLOT_N[4], YENB2)
for y in (SLOT_N[4], YENB2, BAND[0]):
    via2(x_enb, y)
run(("n", 4), x_enb)
run(("g", "enb"), x_enb)
hwire("m2", BAND[0], x_enb, x_enb_gate)
via1(x_enb_gate, BAND[0])
# ena: the footers' track under N2 and P1 holds (slot 4)
vwire("m3", x_ena, YENA, SLOT_P[4])
for y in (YENA, SLOT_P[4]):
    via2(x_ena, y)
run(("g", "ena"), x_ena)
run(("p", 4), x_ena)

# guard rings: ptap1 around the NMOS rows, ntap1 in the NWell around the PMOS rows
XL = xe1 - 1.2 - 0.78           # ring's outer left edge
XR = STAGE_AXES[-1] + HALF + 1.2 + 0.78
YPT = NT1 + 0.9                 # band strips, p+ then n+: gate wires cross them in Metal1
YNW = NT1 + 1.5                 # NWell bottom
YNT = YENB2 + 0.6               # ntap top edge
Dev("ptap1", XL, YPB, w=f"{XR - XL:.3f}u", l="0.78u")
for x in (XL, XR - 0.78):  # sides abut the bottom edge: overlapping contacts would merge
    Dev("ptap1", x, YPB + 0.78, w="0.78u", l=f"{YPT + 0.3 - YPB - 0.78:.3f}u")
box("activ", XL, YPT, XR, YPT + 0.3)
box("psd", XL - 0.03, YPT - 0.03, XR + 0.03, YPT + 0.33)
Dev("ntap1", XL, YNT, w=f"{XR - XL:.3f}u", l="1u")
for x in (XL, XR - 1.0):
    Dev("ntap1", x, YNW + 0.3, w="1u", l=f"{YNT - YNW - 0.3:.3f}u")
box("activ", XL, YNW + 0.3, XR, YNW + 0.6)
for x0, x1 in ((XL + 0.14, XL + 0.64), (XR - 0.64, XR - 0.14)):  # close the Metal1 at the corners
    box("m1", x0, YPB + 0.4, x1, YPB + 1.2)
for x0, x1 in ((XL + 0.08, XL + 0.92), (XR - 0.92, XR - 0.08)):
    box("m1", x0, YNT - 0.4, x1, YNT + 0.4)
# band strips get a contact at every hold column (no gate wire crosses there): LU.d, LU.d1
for x in band_taps:
    for y in (YPT + 0.15, YNW + 0.45):
        box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box("m1", x - 0.18, y - 0.13, x + 0.18, y + 0.13)
# one pSD over the PMOS rows, inside the ntap ring (pSD.b between devices)
box("psd", XL + 1.31, PB1 - 0.3, XR - 1.31, PT2 + 0.3)
box("nwell", XL - 0.3, YNW, XR + 0.3, YNT + 1.3)

# runs along the rows: supplies to the ring's side edges, gate and bias tracks
for y, edge in ((SLOT_N[2], 0.39), (SLOT_N2[2], 0.39), (SLOT_P[2], 0.5), (SLOT_P2[2], 0.5)):
    hwire("m2", y, XL + edge, XR - edge)  # the strips' Via1s are on it already
    via1(XL + edge, y)
    via1(XR - edge, y)
for (row, slot), y in ((("n", 4), SLOT_N[4]), (("p", 4), SLOT_P[4])):
    hwire("m2", y, min(slot_runs[(row, slot)]), max(slot_runs[(row, slot)]))
XPORT_L = XL - 0.5              # band-bit ports left of the ring
hwire("m2", YG2, min(slot_runs[("g", "vn2")]), XR + 0.9)
hwire("m2", YENA, min(slot_runs[("g", "ena")]), max(slot_runs[("g", "ena")]))
hwire("m2", YGP2, XL - 0.9, max(slot_runs[("g", "vp1")]))
hwire("m2", YENB2, min(slot_runs[("g", "enb")]), max(slot_runs[("g", "enb")]))
for bit in range(4):
    hwire("m2", YB[bit], XPORT_L, max(slot_runs[("b", bit)]))

# bias decoupling: XCDN (vn2 to vss) right of the ring, XCDP (vp1 to vdd) left of it
def decap(w, x0, y0, yfeed, xfeed, xsup, ysup):
    """cmim at (x0, y0); its top plate fed from the Metal2 track at (xfeed, yfeed), its
    bottom plate tied to the ring's Metal1 at (xsup, ysup)"""
    Dev("cmim", x0, y0, model="cap_cmim", w=f"{w}u", l=f"{w}u")
    # top plate: TopMetal1 out over the plate's edge to a TopVia1 beside it
    xt = xfeed
    box("tm1", min(xt - 0.9, x0 + 0.4), yfeed - 0.9, max(xt + 0.9, x0 + w - 0.4), yfeed + 0.9)
    box("tv1", xt - 0.21, yfeed - 0.21, xt + 0.21, yfeed + 0.21)
    box("m5", xt - 0.31, yfeed - 0.31, xt + 0.31, yfeed + 0.31)
    stack(xt, yfeed, 2, 4)
    box("v4", xt - 0.095, yfeed - 0.095, xt + 0.095, yfeed + 0.095)
    # bottom plate down to the ring: a Metal5 strap from the plate's edge to a via stack
    stack(xsup, ysup, 1, 5)
    box("m5", min(xsup - 0.31, x0 + w / 2), ysup - 0.31, max(xsup + 0.31, x0 + w / 2), ysup + 0.31)


XCN = XR + 2.2                  # XCDN's MIM, clear of the vn2 feed's Metal5
decap(26, XCN, YPB + 0.6, YG2, XR + 0.9, XR - 0.39, YPB + 2.0)
XCP = XL - 2.2 - 18
decap(18, XCP, YNT + 1.0 - 18 - 0.6, YGP2, XL - 0.9, XL + 0.5, YNT + 0.5)

# ports, labelled on metal
label("vss", "m1", XL + 0.39, YPB + 0.39)
label("vdd", "m1", XL + 0.5, YNT + 0.5)
label("vn2", "m2", XR + 0.4, YG2)
label("vp1", "m2", XL - 0.4, YGP2)
label("en", "m1", x_en, BAND[3])
for bit in range(4):
    label(f"b{bit}", "m2", XPORT_L, YB[bit])
for net in ("op", "on"):
    label(net, f"m{BAND_M[net]}", latch_x[net], BAND_Y[net])

out_dir = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
os.makedirs(out_dir, exist_ok=True)
ly.write(os.path.join(out_dir, "vco_core.gds"))
bb = top.dbbox()
print(f"wrote build/gds/vco_core.gds: {bb.width():.2f} x {bb.height():.2f} um")
