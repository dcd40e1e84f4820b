# Device GDS for biessa_core from the kit's KLayout PCells
import os
import sys

import pya

# cell name: PCell and parameters
DEVICES = {
    "qcb":    ("npn13G2", {"Nx": 4}),
    "qsink":  ("npn13G2", {"Nx": 4}),
    "q1":     ("npn13G2", {"Nx": 4}),
    "q2":     ("npn13G2", {"Nx": 2}),
    "q3":     ("npn13G2", {"Nx": 1}),
    "q4":     ("npn13G2", {"Nx": 4}),
    "rq":     ("rppd", {"w": "4.6u", "l": "0.5u", "b": 0}),
    "re":     ("rppd", {"w": "2u", "l": "2.05u", "b": 0}),
    "rc":     ("rppd", {"w": "2u", "l": "8.2u", "b": 0}),
    "rsink":  ("rppd", {"w": "2u", "l": "2.95u", "b": 0}),
    "rl":     ("rppd", {"w": "4u", "l": "4.4u", "b": 0}),
    "rc4":    ("rppd", {"w": "4u", "l": "2.0u", "b": 0}),
    "rfe":    ("rppd", {"w": "2u", "l": "3.0u", "b": 0}),
    "rf":     ("rppd", {"w": "1u", "l": "5.6u", "b": 0}),
    "cf":     ("cmim", {"w": "1.5u", "l": "1.5u"}),
    "tap":    ("ptap1", {"w": "1u", "l": "1u"}),
}

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(tech, "python"),
             os.path.join(tech, "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

output = os.environ.get("DEVICES_GDS", "build/layout/devices.gds")
sizes = os.path.splitext(output)[0] + ".tcl"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("biessa_devices")

# one static cell per device, named as in the table
x = 0.0
for name, (pcell, parameters) in DEVICES.items():
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"no PCell {pcell} in SG13_dev")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, 0)))
    x += box.width() + 5.0

# drop the PCell variants, keep the named copies
for index in [c.cell_index() for c in layout.each_cell() if c.is_proxy()]:
    if layout.is_valid_cell_index(index):
        layout.delete_cell(index)

layout.write(output)

# resistor sizes for the Magic script, which finds their contacts from them
with open(sizes, "w") as file:
    file.write("# written by layout/devices.py\n")
    for name, (pcell, parameters) in DEVICES.items():
        if pcell == "rppd":
            width, length = (float(parameters[key].rstrip("u")) for key in ("w", "l"))
            file.write(f"set size({name}) {{{width} {length}}}\n")
