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
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing  # noqa: E402  the kit's layers, via rules and drawing steps

drawing = Drawing("gain_switch")
box, vias, stack, label, pcell, gate_strap = (
    drawing.box, drawing.vias, drawing.stack, drawing.label, drawing.pcell, drawing.gate_strap)


def mos(x, y, ng, wf, gate, pmos=False):
    """The kit's MOS with its straps; the poly bar 0.1 um past the outer gates, so
    that it is 0.33 um at least: room for a contact."""
    return drawing.mos(x, y, ng, wf, gate, pmos, poly_over=0.1)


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
# gsw: one Metal2 plate under the gate strap, onto the gsw bus (Metal3); its top edge 0.24
# from the s band (M2.e)
YG = -3.4
box("M2", row[0]["gx1"], YG, row[-1]["gx2"], gy + 0.41)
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

drawing.write()
