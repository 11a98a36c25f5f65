# lna_core: the drawn floorplan of Pomna's amplifying core (schematic: ip/lna_core.sp).
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lna_core.py
# Writes build/layout/lna_core.gds, top cell lna_core. Devices are the kit's PCells (library
# SG13_dev), placed one at a time; every wire is a box placed here by hand. Units: um.
#
# Floorplan. A core column on the left holds the transistors and everything on the RF path;
# the decoupling MIMs stand beside it as a 4 x 3 array. The five nets that meet the outside
# inductors end as Metal3/TopMetal1 pads on the left edge, in the order the inductors need
# them, bottom up: in (Ls to vss), d1 and s2 (L1), out and vddl (Ld).
#   - M1 (8 groups of 6 fingers) in one row, M2 (4 groups of 10) in the row above: a
#     shared substrate tie between them, the gate of each row fed at both finger ends by a
#     Metal1 ring.
#   - Sources and drains rise on Metal2 over each finger strip to two straps along the
#     row: the drain strap over the upper half of the fingers, the source strap
#     below the row, so that no source and drain wires run side by side (d1 to in is M1's
#     drain-source feedback: 27 fF extracted with both straps over the fingers on Metal3
#     and Metal4, 17 fF so, most of it the devices' own).
#     The RF nets in, d1, s2, out are each one short strap from the devices to the left edge.
#   - C2 (d1 to g2) sits under the M1 row: d1 drops to its top plate from the end of its
#     strap, its bottom plate rises to M2's gate ring at the rows' right end. cg1 (g1's AC
#     ground) sits above the rows. The s2 strap runs right, 7 um wide, into the s2 bypass.
#   - vddl reaches the left edge as one TopMetal1 strap from the island's three MIMs, above
#     the RF straps and clear of them.
#   - xriso (rsil, 22 um) lies across the margin just above that strap, cg1 raised over it:
#     its right end drops onto the vddl strap, its left end is the vdds pad at the edge,
#     beside vddl, so that each of the resistor's terminals is a port on a line of its own
#     (design review R-20). vdd, on the array's right, feeds the decoupling MIMs only.
import os
import pya

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("lna_core")

MET = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}  # Metal1..Metal5, TopMetal1
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125}  # via from metal i to metal i + 1
POLY, CONT = 5, 6  # GatPoly, Cont


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(layer, 0)).insert(pya.DBox(x1, y1, x2, y2))


def vias(v, x1, y1, x2, y2):
    """A via array filling a pad, with the kit's sizes, array spacing and enclosures."""
    s, sp, enc = (0.42, 0.5, 0.45) if v == 5 else (0.19, 0.29, 0.1)
    nx = max(1, int((x2 - x1 - 2 * enc - s) / (s + sp) + 1e-9) + 1)
    ny = max(1, int((y2 - y1 - 2 * enc - s) / (s + sp) + 1e-9) + 1)
    x0 = (x1 + x2 - (nx - 1) * (s + sp) - s) / 2
    y0 = (y1 + y2 - (ny - 1) * (s + sp) - s) / 2
    for i in range(nx):
        for j in range(ny):
            box(VIA[v], x0 + i * (s + sp), y0 + j * (s + sp), x0 + i * (s + sp) + s, y0 + j * (s + sp) + s)


def stack(x1, y1, x2, y2, lo, hi):
    """Metal pads from metal lo to metal hi over one rectangle, joined by via arrays."""
    for m in range(lo, hi + 1):
        box(MET[m], x1, y1, x2, y2)
    for v in range(lo, hi):
        vias(v, x1, y1, x2, y2)


def label(name, metal, x, y):
    top.shapes(ly.layer(MET[metal], 25)).insert(pya.DText(name, x, y))


def pcell(name, params, x, y, rot=0):
    cell = ly.create_cell(name, "SG13_dev", params)
    inst = top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rot, False, x, y)))
    pins = [s.dbbox().transformed(inst.dcplx_trans) for s in cell.shapes(ly.layer(8, 2)).each()]
    return sorted(pins, key=lambda b: (b.left, b.bottom))


def cap(side, x, y):
    """A cap_cmim of side x side um, MIM from (x, y); returns its MIM box. Its TopMetal1
    is grown to the bottom plate's outline (0.6 um round the MIM), so that every wire that
    leaves the top plate starts 0.6 um from the MIM (rule MIM.e)."""
    pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    box(MET[6], x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)
    return pya.DBox(x, y, x + side, y + side)


def mos_row(ng, w, groups, x0, y0):
    """One row of nmos groups (ng fingers of 2.5 um each), 1 um apart; the gate ring on
    Metal1 feeds every finger from both ends. Returns the row's right end."""
    width = 0.3 + 0.51 * ng
    pitch = width + 1.0
    for g in range(groups):
        gx = x0 + g * pitch
        pcell("nmos", {"model": "sg13_lv_nmos", "w": w, "l": "0.13u", "ng": str(ng)}, gx, y0)
        for yb, yc in ((y0 + 2.68, y0 + 2.80), (y0 - 0.58, y0 - 0.46)):  # poly bars, both ends
            box(POLY, gx + 0.2, yb, gx + width - 0.2, yb + 0.4)
            for j in range(ng):
                cx = gx + 0.405 + 0.51 * j
                box(CONT, cx - 0.08, yc, cx + 0.08, yc + 0.16)
        for k in range(ng + 1):  # strips: even k source (down to the strap below the row),
            cx = gx + 0.15 + 0.51 * k  # odd k drain (the strap over the upper half)
            # Metal1 widened for Via1 only where the vias sit (less source-drain sidewall)
            box(MET[1], cx - 0.105, y0 + (0 if k % 2 == 0 else 1.4), cx + 0.105, y0 + (1.1 if k % 2 == 0 else 2.5))
            if k % 2 == 0:
                box(MET[2], cx - 0.105, y0 - 2.6, cx + 0.105, y0 + 1.05)
                vias(1, cx - 0.105, y0 - 0.05, cx + 0.105, y0 + 1.1)
                vias(2, cx - 0.105, y0 - 2.6, cx + 0.105, y0 - 0.8)
            else:
                box(MET[2], cx - 0.105, y0 + 1.45, cx + 0.105, y0 + 2.5)
                for v in (1, 2):
                    vias(v, cx - 0.105, y0 + 1.4, cx + 0.105, y0 + 2.55)
    xend = x0 + (groups - 1) * pitch + width
    for yb in (y0 - 0.51, y0 + 2.75):  # gate ring: bars at both finger ends, closed at the sides
        box(MET[1], x0 - 0.8, yb, xend + 0.8, yb + 0.26)
    for xs in (x0 - 0.8, xend + 0.4):
        box(MET[1], xs, y0 - 0.51, xs + 0.4, y0 + 3.01)
    return xend


def ptap(x1, x2, y):
    pcell("ptap1", {"w": f"{x2 - x1:.2f}u", "l": "0.8u"}, x1, y)


# ---- transistors -----------------------------------------------------------------------
XM, YM1 = 12.0, 60.0  # M1 row origin; x < 10.4 is the port margin
YM2 = YM1 + 5.7  # M2 row: one substrate tie between the rows
XA, YA = 56.5, 10.0  # the MIM array's lower left corner
# M1: 8 x 15 um (6 fingers of 2.5 um), one row, so every group sees the same neighbours
x1end = mos_row(6, "15u", 8, XM, YM1)
# M2: 4 x 25 um (10 fingers of 2.5 um) in the row above, its source strap next to M1's drain
# strap (s2 and d1 are the two ends of L1; s2 is at AC ground)
x2end = mos_row(10, "25u", 4, XM, YM2)
# substrate ties (vss) below M1, between the rows, above M2; joined by a Metal1 bar at left
ptap(XM - 1.5, x1end + 1.8, YM1 - 2.0)
ptap(XM - 1.5, x2end + 1.8, YM1 + 3.7)
ptap(XM - 1.5, x2end + 1.8, YM2 + 3.7)
box(MET[1], XM - 1.5, 52.0, XM - 1.1, YM2 + 4.5)

# RF straps along the rows, out to the port margin at x = 0.
# The source straps (in, s2: low impedance, where series resistance counts) are Metal3 and
# Metal4; the drain straps (d1, out: the tanks, where capacitance counts) Metal3 alone
# (Metal4 on them added 6 fF to d1 and cost 0.5 dB of gain in the extracted bench).
for x2, y1, y2, hi in ((x1end, YM1 - 2.6, YM1 - 0.8, 4), (x1end + 1.9, YM1 + 1.45, YM1 + 2.5, 3),
                       (x2end + 1.4, YM2 - 2.6, YM2 - 0.8, 4), (x2end, YM2 + 1.45, YM2 + 2.5, 3)):
    stack(0, y1, x2, y2, 3, hi)  # in, d1 (on to C2), s2 (on to its bypass), out
for m in (3, 4):
    box(MET[m], x2end + 1.4, YM2 - 2.6, x2end + 1.9, YM2 - 0.8)
    box(MET[m], XA - 5.0, YM2 - 1.9, XA - 4.5, YM2 + 4.3)
# past M2's row the s2 strap widens to 7 um on its way to the bypass MIMs
stack(x2end + 1.9, YM2 - 2.6, XA - 5.0, YM2 + 4.3, 3, 4)
# port pads in the margin, bottom up: in, d1 | s2, out (the inductor pairs)
box(MET[3], 0, 55.5, 10.4, YM1 - 0.8)
box(MET[3], 0, YM1 - 0.4, 10.4, YM1 + 2.7)
box(MET[3], 0, YM2 - 2.6, 10.4, YM2 + 0.6)
box(MET[3], 0, YM2 + 1.0, 10.4, 70.0)
label("in", 3, 1.0, 57.0)
label("d1", 3, 1.0, 61.0)
label("s2", 3, 1.0, 64.5)
label("out", 3, 1.0, 68.5)
label("vss", 1, XM - 1.3, 60.0)

# ---- C2 (d1 to g2) under the M1 row -----------------------------------------------------
c2 = cap(31.62, 16.0, 18.0)  # 1.5 pF, its top plate d1 (first node), its bottom plate g2
stack(x1end + 1.9, YM1 + 0.5, x1end + 3.9, YM1 + 2.5, 3, 6)  # d1 up from its strap's end
box(MET[6], c2.right - 1.62, c2.top + 0.1, x1end + 3.9, YM1 + 2.5)  # and down to C2's top
# g2: C2's bottom plate (Metal5) up past the M1 row to M2's gate ring, above the out strap
box(MET[5], x2end + 1.4, c2.top + 0.4, x2end + 3.4, 73.2)
box(MET[5], x2end - 2.1, 71.0, x2end + 3.4, 73.2)
stack(x2end - 2.1, 71.0, x2end + 0.4, 73.2, 2, 5)
box(MET[2], x2end - 1.6, YM2 + 2.75, x2end + 0.4, 73.9)
vias(1, x2end - 1.6, YM2 + 2.75, x2end + 0.4, YM2 + 3.01)
rb2 = pcell("rppd", {"w": "0.5u", "l": "19.2u"}, x2end - 1.1, 74.0)  # xrb2, vb2 to g2
vias(1, rb2[0].left, rb2[0].bottom, rb2[0].right, rb2[0].top)
label("vb2", 1, rb2[1].center().x, rb2[1].center().y)

# ---- M1's gate: cg1 above the rows, 2 kOhm from vb1 ------------------------------------
cg1 = cap(44.72, 1.0, 94.0)  # 3 pF: the gate's AC ground, above xriso
# g1 leaves the ring's right side on Metal2 (the sources' Metal2 fills its lower side) and
# rises beside the rows to cg1's top plate; xrg1 joins it there
box(MET[2], x1end + 0.22, YM1 - 0.51, x1end + 1.62, 84.6)
vias(1, x1end + 0.4, YM1 - 0.4, x1end + 0.8, YM1 + 2.9)
stack(x1end + 0.22, 82.0, x1end + 2.22, 84.2, 2, 6)
box(MET[6], cg1.right - 1.7, 82.0, x1end + 2.22, cg1.bottom - 0.4)
rg1 = pcell("rppd", {"w": "0.5u", "l": "3.62u"}, x1end - 3.9, 80.5)  # xrg1, vb1 to g1
box(MET[2], rg1[1].left, rg1[1].bottom - 0.05, x1end + 0.22, rg1[1].top + 0.05)
vias(1, rg1[1].left, rg1[1].bottom, rg1[1].right, rg1[1].top)
label("vb1", 1, rg1[0].center().x, rg1[0].center().y)
# vss: the ties' Metal1 up to Metal5 at the margin, along the left edge to cg1's bottom
# plate, and on from there to the array's bottom plates
stack(1.0, 52.0, 5.0, 55.0, 1, 5)
box(MET[1], 1.0, 52.0, XM - 1.1, 53.0)
box(MET[5], 1.0, 55.0, 5.0, cg1.bottom)

# ---- damping resistors across the outside inductors, in the port margin ---------------
# xrdd1 (across L1, d1 to s2) and xrd (across Ld, out to vddl) lie beside the pads the
# inductor joins, so each is a Metal2 step from both of its nets
rdd1 = pcell("rppd", {"w": "1u", "l": "3.99u"}, 6.6, 62.0, 1)
rd = pcell("rppd", {"w": "1u", "l": "5.11u"}, 7.7, 71.2, 1)
for pin, y1, y2 in ((rdd1[0], 61.0, None), (rdd1[1], None, 65.0), (rd[0], 69.3, None), (rd[1], None, 74.3)):
    vias(1, pin.left, pin.bottom, pin.right, pin.top)
    lo, hi = (y1, pin.top + 0.05) if y1 is not None else (pin.bottom - 0.05, y2)
    box(MET[2], pin.left - 0.1, lo, pin.right + 0.1, hi)
    if y1 is not None:
        vias(2, pin.left - 0.1, y1, pin.right + 0.1, y1 + 0.6)
for pin in (rdd1[1],):
    vias(2, pin.left - 0.1, 64.4, pin.right + 0.1, 65.0)
# vddl: pad in the margin, on to the island MIMs as one TopMetal1 strap
box(MET[2], rd[1].left - 0.1, 73.8, 8.2, 74.3)
stack(6.0, 73.8, 10.4, 76.3, 2, 6)
box(MET[6], 0, 73.8, XA + 1.5, 79.0)
label("vddl", 6, 1.0, 76.5)
# xriso: the island's 17 ohm rsil across the margin above the vddl strap (1.8 um clear of
# it), vdds (left, a TopMetal1 pad at the edge) to vddl (right, down onto the strap)
YR = 81.0
riso = pcell("rsil", {"w": "10u", "l": "22u"}, 30.3, YR, 1)
stack(riso[0].left - 1.9, YR - 0.2, riso[0].right, YR + 10.2, 1, 6)
box(MET[6], 0, YR - 0.2, riso[0].left - 1.9, YR + 10.2)
label("vdds", 6, 1.0, YR + 5.0)
stack(riso[1].left, YR - 0.2, riso[1].right + 1.9, YR + 10.2, 1, 6)
box(MET[6], riso[1].left, 78.0, riso[1].right + 1.9, YR)

# ---- the MIM array ----------------------------------------------------------------------
# 4 columns at 72 um; row 1 the 10 pF units (s2 bypass, then the plain vdd decoupling),
# row 2 the island's 20 pF and one 35 pF unit, row 3 the rest of the damped 35 pF.
rows = [(YA, 57.74, ["s2", "s2", "vdd", "vdd"]),
        (YA + 61.94, None, ["vddl", "vddl", "vddl", "vdd_dd"]),
        (YA + 61.94 + 72.51, 68.31, ["vdd_dd"] * 4)]
caps = {}
for r, (y, side, nets) in enumerate(rows):
    for c, net in enumerate(nets):
        s = side or (66.68 if net == "vddl" else 68.31)
        caps[r, c] = cap(s, XA + 72.0 * c + 0.6, y + 0.6)


def bridge(a, b, layer, lo, hi):
    """Join two neighbouring MIM units' plates (top: TopMetal1, bottom: Metal5) across the gap."""
    A, B = caps[a], caps[b]
    if a[0] == b[0]:  # side by side
        box(MET[layer], A.right + 0.5, A.bottom + lo, B.left - 0.5, A.bottom + hi)
    else:  # one above the other
        box(MET[layer], A.left + lo, A.top + 0.5, A.left + hi, B.bottom - 0.5)


for pair in (((0, 0), (0, 1)), ((0, 2), (0, 3)), ((0, 3), (1, 3)), ((1, 3), (2, 3)),
             ((2, 0), (2, 1)), ((2, 1), (2, 2)), ((2, 2), (2, 3)), ((1, 0), (1, 1)), ((1, 1), (1, 2))):
    bridge(*pair, 6, 20.0, 30.0)  # top plates: s2 pair, vdd chain, vddl chain
for pair in (((0, 0), (0, 1)), ((0, 1), (0, 2)), ((0, 2), (0, 3)), ((0, 0), (1, 0)), ((0, 1), (1, 1)),
             ((0, 2), (1, 2)), ((1, 3), (2, 3)), ((2, 0), (2, 1)), ((2, 1), (2, 2)), ((2, 2), (2, 3))):
    bridge(*pair, 5, 5.0, 15.0)  # bottom plates: vss (rows 1 and 2), dd (the 35 pF units)
label("vdd", 6, caps[0, 3].center().x, caps[0, 3].center().y)
# vss from cg1's bottom plate to the array's
box(MET[5], cg1.right + 0.5, 100.0, XA + 0.1, 110.0)
# s2 from its strap up to the bypass pair's top plates
stack(XA - 4.5, YM2 - 1.9, XA - 2.5, YM2 + 4.3, 3, 6)
box(MET[6], XA - 2.5, YM2 - 1.9, caps[0, 0].left - 0.5, YM2 + 4.3)

# xrdd: the 10 ohm rsil in series with the 35 pF (dd) to vss, right of row 1
gx = caps[0, 3].right + 3.0
rdd = pcell("rsil", {"w": "5u", "l": "6u"}, gx, YA + 49.0)
stack(gx - 0.2, rdd[0].bottom - 1.2, gx + 5.2, rdd[0].top, 1, 5)
box(MET[5], caps[0, 3].right + 0.5, rdd[0].bottom - 1.2, gx, rdd[0].top)
stack(gx - 0.2, rdd[1].bottom, gx + 5.2, rdd[1].top + 1.2, 1, 5)
box(MET[5], gx - 0.2, rdd[1].top + 1.0, gx + 5.2, caps[1, 3].bottom - 0.5)

os.makedirs("build/layout", exist_ok=True)
ly.write("build/layout/lna_core.gds")
print(f"lna_core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
