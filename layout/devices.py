# Device GDS of one drawn cell (DEVICES_CELL) from the kit's KLayout PCells
import os
import sys

import pya

# device cell name: PCell and parameters, one table a drawn cell
CORE = {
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

# out_driver's names carry a prefix, so that both cells' devices can meet in one GDS
# Cvref is drawn as two halves in parallel, because MIM.g allows at most 5625 um² a device
DRIVER = {
    "driver_q1":    ("npn13G2", {"Nx": 8}),
    "driver_q2":    ("npn13G2", {"Nx": 8}),
    "driver_q3":    ("npn13G2", {"Nx": 2}),
    "driver_q4":    ("npn13G2", {"Nx": 2}),
    "driver_q5":    ("npn13G2", {"Nx": 4}),
    "driver_q6":    ("npn13G2", {"Nx": 4}),
    "driver_q7":    ("npn13G2", {"Nx": 2}),
    "driver_qcl1":  ("npn13G2", {"Nx": 1}),
    "driver_qcl2":  ("npn13G2", {"Nx": 1}),
    "driver_rdeg":  ("rppd", {"w": "10u", "l": "3.44u", "b": 0}),
    "driver_rs1":   ("rppd", {"w": "10u", "l": "3.2u", "b": 0}),
    "driver_rs2":   ("rppd", {"w": "10u", "l": "3.2u", "b": 0}),
    "driver_rc1":   ("rppd", {"w": "10u", "l": "5.12u", "b": 0}),
    "driver_rc2":   ("rppd", {"w": "10u", "l": "5.12u", "b": 0}),
    "driver_rc7":   ("rppd", {"w": "10u", "l": "11.3u", "b": 0}),
    "driver_rf":    ("rppd", {"w": "6u", "l": "21.28u", "b": 0}),
    "driver_cvref": ("cmim", {"w": "40.5u", "l": "81u"}),
    "driver_tap":   ("ptap1", {"w": "1u", "l": "1u"}),
}

TABLES = {"biessa_core": CORE, "out_driver": DRIVER}

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(tech, "python"),
             os.path.join(tech, "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

drawn = os.environ.get("DEVICES_CELL", "biessa_core")
if drawn not in TABLES:
    sys.exit(f"no device table for {drawn}")
DEVICES = TABLES[drawn]
output = os.environ.get("DEVICES_GDS", "build/layout/devices.gds")
sizes = os.path.splitext(output)[0] + ".tcl"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("biessa_devices" if drawn == "biessa_core" else f"{drawn}_devices")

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
