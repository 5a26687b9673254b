import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

def region(spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

marks = region(PSD).merged().interacting(region(POLYRES))
if marks.is_empty():
    sys.exit("no rhigh body found in " + path)
for spec in (NSD, EXTBLOCK):
    top.shapes(layout.layer(*spec)).insert(marks)
layout.write(path)
print(f"{marks.count()} rhigh bodies marked")
