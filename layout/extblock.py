# EXTBlock over rppd bodies
import klayout.db as db

layout = db.Layout()
layout.read(source)
top = layout.top_cell()


def region(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))


# cover each body and its two heads as the kit's PCell does
bodies = region(128)
heads = region(5).interacting(bodies.sized(5))
block = db.Region()
for body in bodies.each_merged():
    box = (db.Region(body) + heads.interacting(db.Region(body).sized(5))).bbox()
    block.insert(db.Box(box.left - 200, box.bottom - 180, box.right + 200, box.top + 180))
top.shapes(layout.layer(111, 0)).insert(block.merged())
layout.write(target)
print(f"extblock: {bodies.count()} resistor bodies in {target}")
