# gain_switch: layout of Pomna's gain-mode switch (ip/gain_switch.sp), IHP SG13G2, one
# klayout.db script. Run from the project root (the Makefile does):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/gain_switch.py
# Writes build/layout/gain_switch.gds, top cell "gain_switch". Devices are the kit's SG13_dev
# PCells, placed one at a time; the wiring is drawn here box by box. Units: um.
#
# Floorplan:
#   top: the d bus (Metal3, vddl), the drain stubs of M3 rising to it
#   M3: four instances of 35 fingers of 2.5 um (M2's finger width) in one row, one poly bar
#     and one Metal1 strap along all 140 gates, the sources (s) on one Metal2 + Metal3 band
#     through the row: M3 carries about 3/4 of the stack's current in low gain, so s and d
#     run the row's length on wide straps (s on Metal2 and Metal3); M3 carries no RF (both
#     ends are AC grounds), so it needs no matching beyond the row's one orientation
#   below: the gate plate (Metal2) onto the gsw bus (Metal3), a ptap strip under it
#   bottom left: the 2 pF MIM (gsw on TopMetal1, vss on Metal5), the gsw bus drops onto its
#     top plate at its upper left corner
#   bottom right: the logic, a PMOS row in one NWell over an NMOS row, in columns
#     PD (pull-down), I1, I2 (the hg buffer) and TG (transmission gate), gates facing each
#     other; hgb and hgd run on Metal4 across the columns, gsw on Metal4 along the NMOS row
import os
import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("gain_switch")

L = {n: ly.layer(*ld) for n, ld in {
    "Activ": (1, 0), "NWell": (31, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
    "TM1": (126, 0)}.items()}
PIN = {"M1": (8, 2, 8, 25), "M2": (10, 2, 10, 25), "M3": (30, 2, 30, 25),
       "M4": (50, 2, 50, 25), "TM1": (126, 2, 126, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIAS = ["V1", "V2", "V3", "V4", "TV1"]
# via size, space, enclosure by the metal below and above (kit rules V1.*, Vn.*, TV1.*)
VRULE = {"V1": (0.19, 0.29, 0.05, 0.05), "V2": (0.19, 0.29, 0.05, 0.05),
         "V3": (0.19, 0.29, 0.05, 0.05), "V4": (0.19, 0.29, 0.05, 0.05),
         "TV1": (0.42, 0.42, 0.10, 0.42)}


def g(v):
    """Snap to the kit's 5 nm drawing grid."""
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(g(min(x1, x2)), g(min(y1, y2)),
                                         g(max(x1, x2)), g(max(y1, y2))))


PLACED = {}   # via layer -> {grid cell: [(x, y)]}: a via too close to one already placed
              # (where two straps of one net overlap) is left out


def free(v, x, y):
    s, sp = VRULE[v][0], VRULE[v][1]
    cells = PLACED.setdefault(v, {})
    cx, cy = int(x // 2), int(y // 2)
    for i in (cx - 1, cx, cx + 1):
        for j in (cy - 1, cy, cy + 1):
            for (px, py) in cells.get((i, j), []):
                if abs(px - x) < s + sp - 1e-6 and abs(py - y) < s + sp - 1e-6:
                    return False
    cells.setdefault((cx, cy), []).append((x, y))
    return True


def vias(v, x1, y1, x2, y2):
    """Fill the rectangle (already inside both metals' enclosure) with an array of vias."""
    s, sp, e1, e2 = VRULE[v]
    e = max(e1, e2)
    x1, x2 = min(x1, x2) + e, max(x1, x2) - e
    y1, y2 = min(y1, y2) + e, max(y1, y2) - e
    nx = max(1, int((x2 - x1 + sp) // (s + sp)))
    ny = max(1, int((y2 - y1 + sp) // (s + sp)))
    ox = x1 + (x2 - x1 - (nx * s + (nx - 1) * sp)) / 2
    oy = y1 + (y2 - y1 - (ny * s + (ny - 1) * sp)) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = g(ox + i * (s + sp)), g(oy + j * (s + sp))
            if free(v, x, y):
                box(v, x, y, x + s, y + s)


def stack(a, b, x1, y1, x2, y2):
    """Metal a to metal b over one rectangle: every metal between, vias at each step."""
    i, j = METALS.index(a), METALS.index(b)
    for k in range(i, j + 1):
        box(METALS[k], x1, y1, x2, y2)
    for k in range(i, j):
        vias(VIAS[k], x1, y1, x2, y2)


def label(metal, name, x1, y1, x2, y2):
    lp, dp, lt, dt = PIN[metal]
    top.shapes(ly.layer(lp, dp)).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(ly.layer(lt, dt)).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def pcell(name, params, x, y, rot=0):
    c = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(c.cell_index(), pya.DCplxTrans(1, rot, False, x, y)))
    return c


# ---------------------------------------------------------------------------------------
# One MOS instance with its own straps. The kit's nmos PCell puts ng+1 Metal1 strips at
# x = 0.07 + 0.51 k (0.16 wide) and gates at x = 0.34 + 0.51 k; the active is 0.51 ng + 0.3
# wide and wf tall. Even strips are the source, odd strips the drain (with an even finger
# count the drains are all inside, so an RF drain has no outer junction edge; an odd count
# leaves one drain strip at the end). Sources rise on Via1 into a Metal2 band over the lower
# half of the active, drains into a Metal2 bar over the upper half; the gate fingers are
# joined by a poly bar at one end ("bot" or "top") and strapped in Metal1 over contacts.
def mos(x, y, ng, wf, gate, pmos=False):
    pcell("pmos" if pmos else "nmos",
          {"w": f"{ng * wf:.2f}u", "l": "0.13u", "ng": ng}, x, y)
    W = 0.51 * ng + 0.30
    half = wf / 2
    sv, dv = [], []
    for k in range(ng + 1):
        xc = x + 0.15 + 0.51 * k
        box("M1", xc - 0.105, y, xc + 0.105, y + wf)          # strip widened to hold Via1
        if k % 2 == 0:
            vias("V1", xc - 0.105, y + 0.0, xc + 0.105, y + half - 0.1)
            sv.append(xc)
        else:
            vias("V1", xc - 0.105, y + half + 0.1, xc + 0.105, y + wf)
            dv.append(xc)
    s_band = (y + 0.03, y + half - 0.1)       # Metal2 over the source vias
    d_band = (y + half + 0.13, y + wf - 0.03)  # Metal2 over the drain vias
    box("M2", dv[0] - 0.15, d_band[0], dv[-1] + 0.15, d_band[1])
    gx1, gx2 = x + 0.34, x + 0.34 + 0.51 * (ng - 1) + 0.13
    if gate == "bot":
        gy = y - 0.62
    else:
        gy = y + wf + 0.14
    box("GatPoly", gx1 - 0.1, gy, gx2 + 0.1, gy + 0.48)   # 0.33 um at least: room for a contact
    return dict(x=x, y=y, W=W, wf=wf, s=sv, d=dv, sband=s_band, dband=d_band,
                gx1=gx1, gx2=gx2, gy=gy)


def gate_strap(gx1, gx2, gy):
    """Contacts along a poly bar (gy..gy+0.48) and the Metal1 strap over them."""
    n = int((gx2 - gx1 - 0.14 + 0.18) // 0.34)
    ox = gx1 + (gx2 - gx1 - (n * 0.16 + (n - 1) * 0.18)) / 2
    for i in range(n):
        box("Cont", ox + i * 0.34, gy + 0.16, ox + i * 0.34 + 0.16, gy + 0.32)
    box("M1", gx1, gy + 0.11, gx2, gy + 0.37)



# ---------------------------------------------------------------------------------------
# M3: one row of four 35-finger instances, gates at the bottom
GAP = 0.8
row = [mos(i * (0.51 * 35 + 0.30 + GAP), 0.0, 35, 2.5, "bot") for i in range(4)]
RX1, RX2 = 0.0, row[-1]["x"] + row[-1]["W"]
gy = row[0]["gy"]
box("GatPoly", row[0]["gx1"], gy, row[-1]["gx2"], gy + 0.48)     # one poly bar, all gates
gate_strap(row[0]["gx1"], row[-1]["gx2"], gy)
vias("V1", row[0]["gx1"], gy + 0.11, row[-1]["gx2"], gy + 0.37)
# s: Metal2 band over every source, doubled in Metal3
box("M2", RX1 - 1.0, 0.03, RX2 + 1.0, 1.15)
stack("M2", "M3", RX1 - 1.0, 0.03, RX2 + 1.0, 1.15)
label("M3", "s", RX2 - 2.0, 0.03, RX2, 1.15)
# d: drain stubs up to the d bus
YD = 3.5
for d in row:
    x1, x2 = d["d"][0] - 0.15, d["d"][-1] + 0.15
    box("M2", x1, d["dband"][0], x2, YD + 1.0)
    vias("V2", x1, YD, x2, YD + 1.0)
box("M3", RX1 - 1.0, YD, RX2 + 1.0, YD + 1.0)
label("M3", "d", RX2 - 2.0, YD, RX2, YD + 1.0)
# gsw: one Metal2 plate under the gate strap, onto the gsw bus (Metal3)
YG = -3.4
box("M2", row[0]["gx1"], YG, row[-1]["gx2"], gy + 0.42)
vias("V2", row[0]["gx1"], YG, row[-1]["gx2"], YG + 0.8)
box("M3", row[0]["gx1"], YG, row[-1]["gx2"], YG + 0.8)
# substrate tie of the row, on vss
pcell("ptap1", {"w": f"{RX2 - RX1 + 4.0:.2f}u", "l": "0.78u"}, RX1 - 2.0, -1.8)

# ---------------------------------------------------------------------------------------
# csw, 2 pF: gsw on the top plate, vss on the bottom plate; its upper left corner takes the
# gsw bus down through a Metal5 island and a TopMetal1 tab
CX, CY, CS = 1.0, -44.51, 36.51
pcell("cmim", {"w": f"{CS}u", "l": f"{CS}u"}, CX, CY)
stack("M3", "TM1", 2.0, -6.8, 10.0, YG + 0.8)
box("TM1", 2.0, CY + CS - 0.5, 10.0, YG + 0.8)
# vss: the row's ptap down the left edge (Metal1) to a Metal5 tab of the bottom plate
box("M1", RX1 - 3.0, -12.0, RX1 - 1.3, -1.02)
box("M5", RX1 - 3.0, -12.0, CX, -10.0)
stack("M1", "M5", RX1 - 3.0, -12.0, RX1 - 1.0, -10.0)
label("M1", "vss", RX1 - 3.0, -6.0, RX1 - 1.3, -4.0)

# ---------------------------------------------------------------------------------------
# logic: NMOS row at YN (gates up), PMOS row at YP (gates down), one column a stage
YN, YP = -20.0, -13.0
XC = {"pd": 42.0, "i1": 46.0, "i2": 50.0, "tg": 54.0}
pd = mos(XC["pd"], YN, 1, 2.0, "top")
i1n = mos(XC["i1"], YN, 1, 1.0, "top")
i1p = mos(XC["i1"], YP, 1, 2.0, "bot", pmos=True)
i2n = mos(XC["i2"], YN, 1, 1.0, "top")
i2p = mos(XC["i2"], YP, 1, 2.0, "bot", pmos=True)
tgn = mos(XC["tg"], YN, 1, 2.0, "top")
tgp = mos(XC["tg"], YP, 2, 2.0, "bot", pmos=True)
for d in (pd, i1n, i1p, i2n, i2p, tgn, tgp):
    gate_strap(d["gx1"] - 0.1, d["gx2"] + 0.1, d["gy"])
    box("M1", d["gx1"] - 0.2, d["gy"] + 0.11, d["gx2"] + 0.2, d["gy"] + 0.37)


def sband(d, x1, x2):
    box("M2", x1, d["sband"][0], x2, d["sband"][1])


def dbar(d, x2):
    box("M2", d["d"][0] - 0.15, d["dband"][0], x2, d["dband"][1])


# inverter gates: one Metal1 bar from the NMOS strap to the PMOS strap
for n, p in ((i1n, i1p), (i2n, i2p)):
    box("M1", n["gx1"] - 0.2, n["gy"] + 0.11, n["gx1"] + 0.3, p["gy"] + 0.37)
label("M1", "hg", i1n["gx1"] - 0.2, -16.0, i1n["gx1"] + 0.3, -15.5)
# inverter outputs: drains out to the right, one Metal3 riser from NMOS to PMOS drain
for n, p in ((i1n, i1p), (i2n, i2p)):
    xr = n["x"] + 1.1
    dbar(n, xr + 0.4)
    dbar(p, xr + 0.4)
    box("M3", xr, n["dband"][0], xr + 0.4, p["dband"][1])
    vias("V2", xr, n["dband"][0], xr + 0.4, n["dband"][1])
    vias("V2", xr, p["dband"][0], xr + 0.4, p["dband"][1])
# hgb: Metal4 at the NMOS straps' height, from I1's riser to I2's gate bar and TG's NMOS gate
YA = tgn["gy"] + 0.11                # over the strap, clear of the drains below
box("M4", XC["i1"] + 1.1, YA, tgn["gx2"] + 0.2, YA + 0.48)
vias("V3", XC["i1"] + 1.1, YA, XC["i1"] + 1.5, YA + 0.48)
stack("M1", "M4", i2n["gx1"] - 0.2, YA, i2n["gx1"] + 0.3, YA + 0.48)
stack("M1", "M4", tgn["gx1"] - 0.2, YA, tgn["gx2"] + 0.2, YA + 0.48)
# hgd: Metal4 at the PMOS straps' height, from I2's riser to TG's PMOS gate and, down a
# Metal1 bar, to the pull-down's gate
YB = tgp["gy"] - 0.11                 # under the strap, clear of the sources above
box("M4", pd["gx1"] - 0.2, YB, tgp["gx2"] + 0.2, YB + 0.48)
vias("V3", XC["i2"] + 1.1, YB, XC["i2"] + 1.5, YB + 0.48)
stack("M1", "M4", tgp["gx1"] - 0.2, YB, tgp["gx2"] + 0.2, YB + 0.48)
box("M1", pd["gx1"] - 0.2, pd["gy"] + 0.11, pd["gx2"] + 0.2, YB + 0.48)
stack("M1", "M4", pd["gx1"] - 0.2, YB, pd["gx2"] + 0.2, YB + 0.48)
# transmission gate: sources (vbias) out to the left onto a Metal3 riser, drains (gsw) out
# to the right onto another
xv, xg = XC["tg"] - 0.7, XC["tg"] + 2.0
sband(tgn, xv, tgn["x"] + 0.3)
sband(tgp, xv, tgp["x"] + tgp["W"] - 0.05)
box("M3", xv, YN - 1.0, xv + 0.4, tgp["sband"][1])
vias("V2", xv, tgn["sband"][0], xv + 0.4, tgn["sband"][1])
vias("V2", xv, tgp["sband"][0], xv + 0.4, tgp["sband"][1])
label("M3", "vbias", xv, YN - 1.0, xv + 0.4, YN - 0.5)
dbar(tgn, xg + 0.4)
dbar(tgp, xg + 0.4)
box("M3", xg, tgn["dband"][0], xg + 0.4, YG + 0.8)
vias("V2", xg, tgn["dband"][0], xg + 0.4, tgn["dband"][1])
vias("V2", xg, tgp["dband"][0], xg + 0.4, tgp["dband"][1])
vias("V2", xg, YG, xg + 0.4, YG + 0.8)
box("M3", xg, YG, row[-1]["gx2"], YG + 0.8)
# pull-down drain (gsw) to the TG's gsw riser on Metal4 along the NMOS row
dbar(pd, pd["x"] + 1.2)
stack("M2", "M4", pd["x"] + 0.5, pd["dband"][0], pd["x"] + 1.2, pd["dband"][1])
box("M4", pd["x"] + 0.5, pd["dband"][0], xg + 0.4, pd["dband"][1])
vias("V3", xg, pd["dband"][0], xg + 0.4, pd["dband"][1])
# vss: NMOS sources of PD, I1, I2 on one Metal2 rail, down to a ptap strip under the row,
# which joins the capacitor's bottom plate at its right edge
sband(pd, pd["x"] - 0.6, pd["x"] + 0.3)
sband(i1n, pd["x"] - 0.6, i2n["x"] + 0.3)   # at the 1 um devices' height: clear of their drains
box("M2", pd["x"] - 0.6, YN - 1.8, pd["x"] - 0.1, pd["sband"][1])
pcell("ptap1", {"w": "16u", "l": "0.78u"}, 40.5, YN - 1.8)
stack("M1", "M2", pd["x"] - 0.6, YN - 1.8, pd["x"] - 0.1, YN - 1.0)
box("M1", 37.8, YN - 1.8, 41.0, YN - 1.0)
box("M5", CX + CS, YN - 1.8, 40.0, YN - 1.0)
stack("M1", "M5", 38.6, YN - 1.8, 40.0, YN - 1.0)
# vdd: PMOS sources of I1, I2 on one Metal2 rail, up a Metal2 bar at the left to an ntap
# strip over the PMOS row; one NWell over the PMOS row and the tap
sband(i1p, i1p["x"] - 1.0, i2p["x"] + 0.3)
box("M2", i1p["x"] - 1.0, i1p["sband"][0], i1p["x"] - 0.5, YP + 3.4)
pcell("ntap1", {"w": "11u", "l": "1u"}, XC["i1"] - 1.2, YP + 2.6)
stack("M1", "M2", i1p["x"] - 1.0, YP + 2.8, i1p["x"] - 0.5, YP + 3.4)
box("NWell", XC["i1"] - 1.6, YP - 0.31, XC["tg"] + 2.8, YP + 3.84)
label("M2", "vdd", i1p["x"] - 1.0, YP + 1.0, i1p["x"] - 0.5, YP + 1.5)

top_gds = "build/layout/gain_switch.gds"
os.makedirs("build/layout", exist_ok=True)
ly.write(top_gds)
