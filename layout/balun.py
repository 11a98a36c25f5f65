# balun: layout of Pomna's active balun (ip/balun.sp), IHP SG13G2, one klayout.db script.
# Run from the project root (the Makefile does):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/balun.py
# Writes build/layout/balun.gds, top cell "balun". Devices are the kit's SG13_dev PCells,
# placed one at a time; the wiring is drawn here box by box. Units: um.
#
# Floorplan, bottom to top:
#   bias feeds rb4 / rb6 (two equal 77 um rppd, side by side)
#   gate buses g4, g6 (Metal3) under the input row
#   input row: M4 (4 x 4 fingers) and M6 (5 x 4 fingers) interdigitated, every finger 2.5 um,
#     in the symmetric order B A B A B A B A B (A = M4, B = M6): both centroids sit on the
#     row's centre, so a gradient along the row moves gm4 and gm6 alike (balance gm6 kc Z_X)
#   y bus (Metal4), x bus (Metal3)
#   cascode row: M5 M5 | M7 M7 side by side, same orientation
#   outn / outp buses (Metal3)
#   loads: dummy, RL(outn), RL(outp), dummy, side by side, 20 um wide and L_RL long each,
#     rsil beside them
#   supply filter: cfb and cfbb (vddb on TopMetal1, vss on Metal5)
#   Cin at the left of the rows (its top plate is the port in), Cc at the right of the rows
#   (its bottom plate on x, right at the end of the x bus; CC_W wide and CC_L tall, it
#   reaches down beside the bias feeds), cbyp right of Cc (vbc, which reaches it on Metal2
#   under Cc from Rg5, beside M7's gate strap).
# The supply (vddb on TopMetal1 above the loads, the vss strap on Metal5 at the right edge)
# stays clear of the RF nets; vss runs beside them only at the input row (its source band
# and substrate tie) and where that band passes under Cc on its way to cbyp.
# M5 and M7 keep their own finger widths: M5 is 2 x 20 um in 8 fingers (2.5 um) and M7
# 2 x 26 um in 8 fingers (3.25 um). They are not a matched pair: the balance depends on gm6
# against gm5, not on M7, which is only M6's cascode. The two pairs sit side by side in one
# row, in the same orientation.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing  # noqa: E402  the kit's layers, via rules and drawing steps

# sizes of ip/balun.sp, tuned on the whole IP with this layout extracted (failures, F76)
L_RL = 12.0         # the loads RL, rppd 20 um wide
L_RG5 = 2.5         # Rg5, rppd 4 um wide
CC_W, CC_L = 19, 20  # Cc, MIM

drawing = Drawing("balun")
box, vias, stack, label, pcell, gate_strap = (
    drawing.box, drawing.vias, drawing.stack, drawing.label, drawing.pcell, drawing.gate_strap)
mos = drawing.mos


# ---------------------------------------------------------------------------------------
# Input row: M4 (A) and M6 (B), 4 fingers an instance, all fingers 2.5 um, gates at the
# bottom towards the gate buses, drains at the top towards x / y.
GAP = 0.8
ORDER = "BABABABAB"
X0 = 34.74          # the row ends left of the risers to g4 and g6 (x 71.8)
row1 = []
x = X0
for t in ORDER:
    d = mos(x, 0.0, 4, 2.5, "bot")
    d["t"] = t
    row1.append(d)
    x += d["W"] + GAP
R1X1, R1X2 = X0, x - GAP
# one poly bar per instance (separate gates g4 / g6), strapped in Metal1
for d in row1:
    gate_strap(d["gx1"], d["gx2"], d["gy"])
# vss: one Metal2 band over every source, through the row and out at both ends
box("M2", R1X1 - 3.0, 0.03, R1X2 + 3.0, 1.15)

# gate buses: g4 (Metal3, upper), g6 (Metal3, lower, 1.6 um away: g4-g6 coupling feeds the
# input straight to M6 and costs gain); each instance's gate strap drops on a narrow Metal2
# stub, which lands on its own bus and passes under the other one (narrow where it crosses)
YG4, YG6 = -2.6, -5.0
for d in row1:
    x1, x2 = d["gx1"], d["gx2"]
    vias("V1", x1, d["gy"] + 0.11, x2, d["gy"] + 0.37)
    box("M2", x1, d["gy"] + 0.06, x2, d["gy"] + 0.40)
    yb = YG4 if d["t"] == "A" else YG6
    xm = (x1 + x2) / 2
    box("M2", xm - 0.25, yb, xm + 0.25, d["gy"] + 0.40)
    vias("V2", xm - 0.25, yb, xm + 0.25, yb + 0.8)
box("M3", R1X1 - 1.0, YG4, R1X2 + 1.0, YG4 + 0.8)
box("M3", R1X1 - 1.0, YG6, R1X2 + 14.0, YG6 + 0.8)

# drain stubs up: M4's drains (x) to the x bus (Metal3), M6's (y) to the y bus (Metal4)
YY, YX = 3.3, 4.7
for d in row1:
    xm = (d["d"][0] + d["d"][-1]) / 2          # one narrow riser from the drain bar
    if d["t"] == "A":
        box("M2", xm - 0.25, d["dband"][0], xm + 0.25, YX + 0.8)
        vias("V2", xm - 0.25, YX, xm + 0.25, YX + 0.8)
    else:
        box("M2", xm - 0.25, d["dband"][0], xm + 0.25, YY + 0.8)
        stack("M2", "M4", xm - 0.25, YY, xm + 0.25, YY + 0.8)
box("M4", R1X1 - 0.5, YY, R1X2 + 0.5, YY + 0.8)
box("M3", R1X1 - 0.5, YX, R1X2 + 12.0, YX + 0.8)

# substrate ties of the input row: a ptap strip under the gate straps, joined to the vss
# band at both row ends
pcell("ptap1", {"w": f"{R1X2 - R1X1 + 4.0:.2f}u", "l": "0.78u"}, R1X1 - 2.0, -1.8)
for xe in (R1X1 - 3.0, R1X2 + 1.3):
    box("M1", xe, -1.8, xe + 1.7, 1.15)
    vias("V1", xe, 0.03, xe + 1.7, 1.15)

# ---------------------------------------------------------------------------------------
# Cascode row: M5 M5 (2.5 um fingers) on the left, M7 M7 (3.25 um) on the right; gates at
# the top (one poly bar and strap a pair), sources down to x / y, drains up to outn / outp.
YC = 7.2
cw = 0.51 * 8 + 0.30
xc0 = (R1X1 + R1X2) / 2 - (4 * cw + 3 * GAP) / 2
m5 = [mos(xc0, YC, 8, 2.5, "top"), mos(xc0 + cw + GAP, YC, 8, 2.5, "top")]
m7 = [mos(xc0 + 2 * (cw + GAP), YC, 8, 3.25, "top"), mos(xc0 + 3 * (cw + GAP), YC, 8, 3.25, "top")]
for pair in (m5, m7):
    a, b = pair
    box("GatPoly", a["gx1"], a["gy"], b["gx2"], a["gy"] + 0.48)
    gate_strap(a["gx1"], b["gx2"], a["gy"])
    # source band of the pair
    box("M2", a["x"] + 0.045, a["sband"][0], b["x"] + b["W"] - 0.045, a["sband"][1])
# M5's sources (x) straight down on Metal2 to the x bus
for d in m5:
    xm = d["x"] + d["W"] / 2
    box("M2", xm - 0.5, YX, xm + 0.5, d["sband"][1])
    vias("V2", xm - 0.5, YX, xm + 0.5, YX + 0.8)
# M7's sources (y) up to Metal4 on the band and down to the y bus (over the x bus)
for d in m7:
    xm = d["x"] + d["W"] / 2
    stack("M2", "M4", xm - 0.5, d["sband"][0], xm + 0.5, d["sband"][1])
    box("M4", xm - 0.5, YY, xm + 0.5, d["sband"][1])
# drains up to the output buses (Metal3 plates under the loads' heads)
YO = 15.3
for pair in (m5, m7):
    for d in pair:
        x1, x2 = d["d"][0] - 0.15, d["d"][-1] + 0.15
        box("M2", x1, d["dband"][0], x2, YO + 0.8)
        vias("V2", x1, YO, x2, YO + 0.8)
# M5's gate strap: right along Metal1 past the pair, up, and over M7's strap to Rg5;
# M7's gate strap (vbc) right and down to Rg5's other head
g5x = m5[1]["x"] + cw + GAP / 2 - 0.13      # in the gap between the pairs
box("M1", m5[1]["gx2"] - 0.2, m5[1]["gy"] + 0.11, g5x + 0.26, m5[1]["gy"] + 0.37)
box("M1", g5x, m5[1]["gy"] + 0.11, g5x + 0.26, 14.86)
box("M1", g5x, 14.6, 70.6, 14.86)
pcell("rppd", {"w": "4u", "l": f"{L_RG5}u"}, 66.6, 12.6)     # Rg5
box("M1", 66.6, 12.6 + L_RG5 + 0.13, 70.6, 14.86)
vx = m7[1]["gx2"] + 0.8
box("M1", m7[1]["gx2"] - 0.2, m7[1]["gy"] + 0.11, vx + 0.26, m7[1]["gy"] + 0.37)
box("M1", vx, 12.17, vx + 0.26, m7[1]["gy"] + 0.37)
box("M1", vx, 12.17, 72.0, 12.47)
box("M1", 71.0, 8.5, 72.0, 12.47)       # down to the Metal2 link to cbyp
label("M1", "vbc", 70.6, 12.17, 72.0, 12.47)

# ---------------------------------------------------------------------------------------
# Loads: dummy, RL (outn), RL (outp), dummy; 20 um wide rppd side by side, same
# orientation, heads outward to outn/outp below and vddb above. The dummies give both RL
# the same neighbours; each dummy has both heads on vddb (a shorted dummy)
YR = 18.3
YH = YR + L_RL + 0.13          # the loads' upper heads (vddb)
RX = [13.0, 34.4, 55.8, 77.2]
for xr in RX:
    pcell("rppd", {"w": "20u", "l": f"{L_RL}u"}, xr, YR)
    box("M1", xr + 0.02, YH, xr + 19.98, YH + 2.04)
    stack("M1", "TM1", xr + 0.02, YH + 0.04, xr + 19.98, YH + 2.04)
    box("M1", xr + 0.02, YR - 1.3, xr + 19.98, YR - 0.13)
for xr in (RX[0], RX[3]):
    stack("M1", "M2", xr + 0.02, YR - 1.3, xr + 19.98, YR - 0.5)
    box("M2", xr + 0.02, YR - 1.3, xr + 19.98, YH + 2.04)
# outn / outp: Metal3 plates from the cascode drains to the loads' lower heads
stack("M1", "M3", RX[1] + 0.02, YR - 1.3, RX[1] + 19.98, YR - 0.5)
stack("M1", "M3", RX[2] + 0.02, YR - 1.3, RX[2] + 19.98, YR - 0.5)
box("M3", RX[1] + 0.02, YO, m5[1]["x"] + cw - 0.1, YR - 0.5)
# outp's plate keeps under YR - 1.6 where it passes RX[1]'s head stack (which reaches
# x 54.4): a first draft without that step shorted outp to outn
box("M3", m7[0]["x"] - 0.3, YO, RX[2] + 19.98, YR - 1.6)
box("M3", RX[2] + 0.02, YO, RX[2] + 19.98, YR - 0.5)
label("M3", "outn", RX[1] + 2.0, YO, RX[1] + 4.0, YO + 1.0)
label("M3", "outp", RX[2] + 15.0, YO, RX[2] + 17.0, YO + 1.0)

# supply filter: rsil (vdd -> vddb) beside the loads, turned so that its heads face left
# (vddb, to the TopMetal1 strip) and right (the port vdd)
pcell("rsil", {"w": "10u", "l": "21u"}, 120.5, 16.9, 90)
stack("M1", "TM1", 97.7, 25.9, 99.43, 27.9)
box("M1", 120.57, 16.92, 122.0, 17.9)
label("M1", "vdd", 120.57, 16.92, 122.0, 17.9)
# vddb: one TopMetal1 strip over the loads' upper heads, into both filter capacitors
YF = YH + 3.44
box("TM1", RX[0] + 0.02, 25.9, 99.43, YF + 1.0)
pcell("cmim", {"w": "57.74u", "l": "57.74u"}, -3.0, YF)           # cfb
pcell("cmim", {"w": "57.74u", "l": "57.74u"}, -3.0 + 58.94, YF)   # cfbb: Metal5 (vss) shared

# ---------------------------------------------------------------------------------------
# Cin at the left of the rows: top plate is the port in, bottom plate (Metal5) g4
pcell("cmim", {"w": "19u", "l": "19u"}, 12.34, -8.0)
label("TM1", "in", 20.74, 0.0, 22.74, 2.0)
box("M5", 31.34, YG4, 33.14, YG4 + 0.8)
stack("M3", "M5", 32.14, YG4, 33.14, YG4 + 0.8)
box("M3", 32.14, YG4, R1X2 + 1.0, YG4 + 0.8)
# Cc at the right of the rows: bottom plate (Metal5) on x at the end of the x bus,
# top plate (g6) down on a TopMetal1 tab to the g6 bus
pcell("cmim", {"w": f"{CC_W}u", "l": f"{CC_L}u"}, 74.6, -15.0)
box("M3", R1X2, YX, 74.6, YX + 0.8)
box("M5", 72.9, YX, 74.6, YX + 0.8)
stack("M3", "M5", 72.9, YX, 74.5, YX + 0.8)
stack("M3", "TM1", 70.4, -4.6, 73.6, -2.9)
box("TM1", 70.4, -4.6, 75.5, -2.9)
box("M3", R1X2, YG6, 73.6, YG6 + 0.8)
# cbyp right of Cc: vbc on its top plate, vss on its bottom plate
pcell("cmim", {"w": "25u", "l": "25u"}, 98.2, -13.6)
box("M1", 71.0, 8.5, 72.0, 9.3)
stack("M1", "M2", 71.0, 8.5, 72.0, 9.3)
box("M2", 71.0, 8.5, 96.84, 9.3)
stack("M2", "TM1", 95.2, 8.0, 96.84, 10.0)
box("TM1", 95.2, 8.0, 98.8, 10.0)

# ---------------------------------------------------------------------------------------
# vss: the input row's source band runs right, under Cc, to cbyp's bottom plate; a Metal5
# strap at the right edge takes it up to the filter capacitors' bottom plates
box("M2", R1X2, 0.03, 98.1, 1.15)
box("M5", 96.3, 0.03, 98.1, 1.15)
stack("M2", "M5", 96.3, 0.03, 98.1, 1.15)
box("M5", 110.0, 11.9, 114.0, YF - 0.5)
label("M2", "vss", R1X2 + 5.0, 0.03, R1X2 + 7.0, 1.15)

# ---------------------------------------------------------------------------------------
# bias feeds rb4 / rb6: two equal 77 um rppd side by side under everything, turned so
# their heads face left (vbn, joined) and right (g4 and g6, next to the gate buses)
pcell("rppd", {"w": "0.5u", "l": "77u"}, 77.0, -10.6, 90)     # rb4
pcell("rppd", {"w": "0.5u", "l": "77u"}, 77.0, -12.0, 90)     # rb6
box("M1", -1.2, -11.98, -0.13, -10.12)
label("M1", "vbn", -1.2, -11.98, -0.2, -10.12)
# g4: Metal1 back over rb4 to a Metal2 riser at x 72, up to the g4 bus
box("M1", 71.8, -10.58, 77.43, -10.12)
stack("M1", "M2", 71.8, -10.6, 72.4, -10.1)
box("M2", 71.8, -10.6, 72.4, YG4 + 0.8)
vias("V2", 71.8, YG4, 72.4, YG4 + 0.8)
box("M3", R1X2, YG4, 72.4, YG4 + 0.8)
# g6: Metal2 from rb6's head to a riser at x 73, up to the g6 bus's end
box("M1", 77.13, -11.98, 78.0, -11.52)
stack("M1", "M2", 77.13, -12.0, 78.0, -11.5)
box("M2", 73.0, -12.0, 78.0, -11.5)
box("M2", 73.0, -12.0, 73.6, -4.1)
vias("V2", 73.0, -4.6, 73.6, -4.1)

drawing.write()
