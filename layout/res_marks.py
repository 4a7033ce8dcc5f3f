"""Adds the two marker layers that Magic leaves out of an rhigh resistor's GDS.

Magic's GDS output of the kit's rhigh generator carries no EXTBlock (111/0) and no nSD (7/0); the kit's KLayout
deck and LVS need both over the resistor. Each is drawn here as Magic's own rule means it (the tech file's cifoutput:
the resistor's whole poly, body and heads, grown by 0.18 um). Usage: res_marks.py IN.gds OUT.gds TOPCELL
"""
import sys
import klayout.db as db

src, dst, top_name = sys.argv[1:4]
ly = db.Layout()
ly.read(src)
top = ly.cell(top_name)
if top is None:
    sys.exit(f"res_marks: no cell {top_name} in {src}")
grow = int(round(0.18 / ly.dbu))
marked = 0
# In the cell that holds the resistor (each generated resistor is its own cell), as Magic reads GDS cell by cell.
for cell in [ly.cell(i) for i in top.called_cells()] + [top]:
    polyres = db.Region(cell.shapes(ly.layer(128, 0)))       # PolyRes: the resistor body marker
    if polyres.is_empty():
        continue
    poly = db.Region(cell.shapes(ly.layer(5, 0)))            # GatPoly
    heads = poly.interacting(polyres.sized(grow))               # the contact heads beside the body
    marks = (polyres + heads).merged().sized(grow).merged()  # body and heads, grown 0.18 um
    close = int(round(0.2 / ly.dbu))                         # one mark over neighbouring segments (EXTB.b 0.31)
    marks = marks.sized(close).sized(-close)
    for layer in ((111, 0), (7, 0)):                         # EXTBlock, nSD
        cell.shapes(ly.layer(*layer)).insert(marks)
    marked += 1
if marked == 0:
    sys.exit("res_marks: no PolyRes (128/0) in the layout, so no rhigh to mark")
ly.write(dst)
print(f"res_marks: {marked} resistor cells marked with EXTBlock and nSD")
