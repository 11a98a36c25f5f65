# wide_space case: Metal2 shapes for tests/test_wide_space.py (klayout -zz -rd gds=FILE -rd gap=UM)
# a 1.12 um bus with a 1.32 um pad above it at the gap given, run 1.32 um (M2.e applies);
# two 0.2 um lines 0.22 um apart (neither wide); a 0.9 x 1.0 um pad 0.22 um above the bus,
# run 0.9 um (too short)
import pya

gds, gap = globals()["gds"], float(globals()["gap"])
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("case")
m2 = top.shapes(ly.layer(10, 0))
m2.insert(pya.DBox(0.0, 0.0, 20.0, 1.12))                       # the wide bus
m2.insert(pya.DBox(2.0, 1.12 + gap, 3.32, 1.12 + gap + 1.09))   # the pad beside it
m2.insert(pya.DBox(6.0, 3.0, 6.2, 8.0))                         # narrow lines
m2.insert(pya.DBox(6.42, 3.0, 6.62, 8.0))
m2.insert(pya.DBox(10.0, 1.34, 10.9, 2.34))                     # the short run
ly.write(gds)
