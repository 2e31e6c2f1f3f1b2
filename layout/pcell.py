# One kit PCell into its own GDS: klayout -zz -r pcell.py -rd cell=NAME -rd out=FILE -rd params="k=v,k=v"
import pya

lib = pya.Library.library_by_name("SG13_dev", "sg13g2")
params = dict(item.split("=", 1) for item in params.split(",") if item)

layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell(cell, "SG13_dev", params)
top = layout.create_cell(name)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
