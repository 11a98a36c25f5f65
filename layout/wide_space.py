# wide_space: the kit's wide-line space rules M1.e, M1.f, Mn.e and Mn.f on a drawn block
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -rd gds=build/layout/BLOCK.gds -r layout/wide_space.py
# The kit's KLayout deck checks each rule as a separation between the metal and its own
# wide part, shielded, so the wide line's own edge hides the space beside it and the deck
# passes a 0.23 um gap beside a wide line; the sign-off command runs that deck. This script
# stands in for those rules alone: a space under the rule's value, with a parallel run over
# its length, that touches a part of the metal wider than its width, as the deck's opening
# (sized in and out by half the width) finds it. Values are the kit's (its DRC rule table).
# Prints one line a violation and a count a rule; exits 1 on any violation.
import json
import os
import sys
import pya

gds = globals().get("gds")
if not gds:
    print("wide_space.py needs -rd gds=FILE.gds", file=sys.stderr)
    sys.exit(2)
table = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python",
                     "sg13g2_pycell_lib", "sg13g2_tech_mod.json")
with open(table) as f:
    rules = json.load(f)["drc_rules"]

# (rule, drawing layer, key in the kit's table)
CHECKS = [("M1.e", (8, 0), "M1_e"), ("M1.f", (8, 0), "M1_f")]
for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    CHECKS += [(f"M{n}.e", (layer, 0), "Mn_e"), (f"M{n}.f", (layer, 0), "Mn_f")]

ly = pya.Layout()
ly.read(gds)
top = ly.top_cell()
um = lambda v: int(round(v / ly.dbu))
found = 0
for rule, (layer, datatype), key in CHECKS:
    space, width, run = rules[key], rules[key + "_w"], rules[key + "_cr"]
    metal = pya.Region(top.begin_shapes_rec(ly.layer(layer, datatype)))
    metal.merge()
    wide = metal.sized(-um(width / 2)).sized(um(width / 2))
    gaps = metal.space_check(um(space), False, pya.Region.Euclidian, None, um(run) + 1, None)
    bad = [ep for ep in gaps.each() if not wide.interacting(pya.Region(ep.polygon(0))).is_empty()]
    for ep in bad:
        c = ep.to_dtype(ly.dbu).bbox().center()
        print(f"{top.name}: {rule}: space under {space} um beside a line wider than {width} um "
              f"at ({c.x:.3f}, {c.y:.3f})")
    print(f"{top.name}: {rule}: {len(bad)} violations")
    found += len(bad)
print(f"{top.name}: wide-line space rules: {found} violations")
sys.exit(1 if found else 0)
