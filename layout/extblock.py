# EXTBlock over rppd resistors

# Run as: klayout -zz -r layout/extblock.py -rd gds=FILE
# Magic's GDS has no EXTBlock (111/0) on rppd, which the kit's rules need over the
# whole resistor poly with 0.18 um of enclosure. Strips closer than the EXTBlock
# spacing are merged into one shape.

import pya

path = gds  # noqa: F821 (set by -rd)
layout = pya.Layout()
layout.read(path)
top = layout.top_cell()
um = lambda v: int(round(v / layout.dbu))

# collect resistor poly
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
resistors = (poly + body).merged().interacting(body)

# grow and close the gaps between strips
block = resistors.sized(um(0.18)).sized(um(0.16)).sized(-um(0.16))
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"extblock: {block.count()} shapes over {resistors.count()} resistor strips in {path}")
