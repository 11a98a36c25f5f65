# kit: the IHP SG13G2 layers, via rules and drawing steps that the balun's and the gain
# switch's layout scripts share (layout/balun.py, layout/gain_switch.py). It draws no block
# and places nothing by itself: each block's floorplan stays in its own script. Units: um.
import pya

# GDS layer and datatype of each drawing layer the scripts use
LAYERS = {
    "Activ": (1, 0), "NWell": (31, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
    "TM1": (126, 0)}
# a port: pin shape (layer, datatype) and label text (layer, datatype) on each metal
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


class Drawing:
    """One block's layout: its top cell, and the drawing steps that put shapes in it."""

    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.L = {n: self.ly.layer(*ld) for n, ld in LAYERS.items()}
        # via layer -> {grid cell: [(x, y)]}: a via too close to one already placed (where
        # two straps of one net overlap) is left out
        self.placed = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.L[layer]).insert(pya.DBox(g(min(x1, x2)), g(min(y1, y2)),
                                                       g(max(x1, x2)), g(max(y1, y2))))

    def free(self, v, x, y):
        s, sp = VRULE[v][0], VRULE[v][1]
        cells = self.placed.setdefault(v, {})
        cx, cy = int(x // 2), int(y // 2)
        for i in (cx - 1, cx, cx + 1):
            for j in (cy - 1, cy, cy + 1):
                for (px, py) in cells.get((i, j), []):
                    if abs(px - x) < s + sp - 1e-6 and abs(py - y) < s + sp - 1e-6:
                        return False
        cells.setdefault((cx, cy), []).append((x, y))
        return True

    def vias(self, v, x1, y1, x2, y2):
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
                if self.free(v, x, y):
                    self.box(v, x, y, x + s, y + s)

    def stack(self, a, b, x1, y1, x2, y2):
        """Metal a to metal b over one rectangle: every metal between, vias at each step."""
        i, j = METALS.index(a), METALS.index(b)
        for k in range(i, j + 1):
            self.box(METALS[k], x1, y1, x2, y2)
        for k in range(i, j):
            self.vias(VIAS[k], x1, y1, x2, y2)

    def label(self, metal, name, x1, y1, x2, y2):
        lp, dp, lt, dt = PIN[metal]
        self.top.shapes(self.ly.layer(lp, dp)).insert(pya.DBox(x1, y1, x2, y2))
        self.top.shapes(self.ly.layer(lt, dt)).insert(
            pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def pcell(self, name, params, x, y, rot=0):
        c = self.ly.create_cell(name, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(c.cell_index(), pya.DCplxTrans(1, rot, False, x, y)))
        return c

    # One MOS instance with its own straps. The kit's nmos PCell puts ng+1 Metal1 strips
    # at x = 0.07 + 0.51 k (0.16 wide) and gates at x = 0.34 + 0.51 k; the active is
    # 0.51 ng + 0.3 wide and wf tall. Even strips are the source, odd strips the drain
    # (with an even finger count the drains are all inside, so an RF drain has no outer
    # junction edge; an odd count leaves one drain strip at the end). Sources rise on Via1
    # into a Metal2 band over the lower half of the active, drains into a Metal2 bar over
    # the upper half; the gate fingers are joined by a poly bar at one end ("bot" or "top"),
    # poly_over beyond the outer gates, and strapped in Metal1 over contacts (gate_strap).
    def mos(self, x, y, ng, wf, gate, pmos=False, poly_over=0.0):
        self.pcell("pmos" if pmos else "nmos",
                   {"w": f"{ng * wf:.2f}u", "l": "0.13u", "ng": ng}, x, y)
        W = 0.51 * ng + 0.30
        half = wf / 2
        sv, dv = [], []
        for k in range(ng + 1):
            xc = x + 0.15 + 0.51 * k
            self.box("M1", xc - 0.105, y, xc + 0.105, y + wf)      # strip widened to hold Via1
            if k % 2 == 0:
                self.vias("V1", xc - 0.105, y + 0.0, xc + 0.105, y + half - 0.1)
                sv.append(xc)
            else:
                self.vias("V1", xc - 0.105, y + half + 0.1, xc + 0.105, y + wf)
                dv.append(xc)
        s_band = (y + 0.03, y + half - 0.1)       # Metal2 over the source vias
        d_band = (y + half + 0.14, y + wf - 0.03)  # Metal2 over the drain vias, 0.24 from
        # the source band (M2.e: both are wider than 0.39 um and run side by side)
        self.box("M2", dv[0] - 0.15, d_band[0], dv[-1] + 0.15, d_band[1])
        gx1, gx2 = x + 0.34, x + 0.34 + 0.51 * (ng - 1) + 0.13
        gy = y - 0.62 if gate == "bot" else y + wf + 0.14
        self.box("GatPoly", gx1 - poly_over, gy, gx2 + poly_over, gy + 0.48)
        return dict(x=x, y=y, W=W, wf=wf, s=sv, d=dv, sband=s_band, dband=d_band,
                    gx1=gx1, gx2=gx2, gy=gy)

    def gate_strap(self, gx1, gx2, gy):
        """Contacts along a poly bar (gy..gy+0.48) and the Metal1 strap over them."""
        n = int((gx2 - gx1 - 0.14 + 0.18) // 0.34)
        ox = gx1 + (gx2 - gx1 - (n * 0.16 + (n - 1) * 0.18)) / 2
        for i in range(n):
            self.box("Cont", ox + i * 0.34, gy + 0.16, ox + i * 0.34 + 0.16, gy + 0.32)
        self.box("M1", gx1, gy + 0.11, gx2, gy + 0.37)

    def write(self):
        """The GDS into build/layout/NAME.gds, from the project's root."""
        import os
        os.makedirs("build/layout", exist_ok=True)
        self.ly.write(f"build/layout/{self.top.name}.gds")
