# Kit PCell to GDS

import os
import sys

import pya


def stop(message):
    # KLayout exits with 0 after a script raises, so the caller checks for the output file
    print(f"kit_pcell: {message}", file=sys.stderr)
    raise SystemExit(1)


# Read the request from the caller
name = os.environ["PCELL_NAME"]
output = os.environ["PCELL_OUTPUT"]
params = dict(item.split("=", 1) for item in os.environ.get("PCELL_PARAMS", "").split(",") if item)

layout = pya.Layout()
layout.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    stop("library SG13_dev not found, set KLAYOUT_PATH to the kit's klayout folder")

# Make the PCell and flatten it into one plain cell
variant = layout.create_cell(name, "SG13_dev", params)
if variant is None:
    stop(f"PCell {name} could not be made with {params}")
top = layout.create_cell(f"{name}_kit")
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
    layout.delete_cell(index)

layout.write(output)
print(f"kit_pcell: wrote {name} {params} to {output}, box {top.dbbox()}")
