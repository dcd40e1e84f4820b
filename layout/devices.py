# Device GDS of one drawn cell (DEVICES_CELL) from the kit's KLayout PCells
import os
import sys

import pya

# device cell name: PCell and parameters, one table a drawn cell
# Cpu is drawn as nine squares of 72.83 um in parallel, a third of the schematic's
# 218.5 um side each, because MIM.g allows at most 5625 um² a device.
# Rsu is drawn as ten pieces of 49 um in series, which LVS merges into the
# schematic's 490 um, so that it stands in the height beside Qsu.
CORE = {
    "qcb":    ("npn13G2", {"Nx": 4}),
    "qsink":  ("npn13G2", {"Nx": 4}),
    "q1":     ("npn13G2", {"Nx": 4}),
    "q2":     ("npn13G2", {"Nx": 2}),
    "q3":     ("npn13G2", {"Nx": 1}),
    "q4":     ("npn13G2", {"Nx": 4}),
    "rq":     ("rppd", {"w": "4.6u", "l": "0.5u", "b": 0}),
    "re":     ("rppd", {"w": "2u", "l": "2.05u", "b": 0}),
    "rca":    ("rppd", {"w": "2u", "l": "3.965u", "b": 0}),
    "rcb":    ("rppd", {"w": "2u", "l": "3.965u", "b": 0}),
    "rsink":  ("rppd", {"w": "2u", "l": "2.95u", "b": 0}),
    "rl":     ("rppd", {"w": "4u", "l": "4.4u", "b": 0}),
    "rc4":    ("rppd", {"w": "4u", "l": "2.0u", "b": 0}),
    "rfe":    ("rppd", {"w": "2u", "l": "3.0u", "b": 0}),
    "rf":     ("rppd", {"w": "1u", "l": "5.6u", "b": 0}),
    "cf":     ("cmim", {"w": "1.5u", "l": "1.5u"}),
    "cpu":    ("cmim", {"w": "72.83u", "l": "72.83u"}),
    "tap":    ("ptap1", {"w": "1u", "l": "1u"}),
    "qsu":    ("npn13G2", {"Nx": 4}),
    "csu":    ("cmim", {"w": "51.64u", "l": "51.64u"}),
    **{f"rsu{piece}": ("rppd", {"w": "1u", "l": "49u", "b": 0}) for piece in "abcdefghij"},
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

# bias_net's names carry a prefix too. Cbcb, Ctail and Cdpu are drawn as five, two and
# two slices in parallel, each under MIM.g's 5625 um² (5 x 32.6 x 163, 2 x 40.5 x 81
# and 2 x 44.75 x 89.5 um)
BIAS = {
    # bandgap shunt reference and its feed
    "bias_qr1":    ("npn13G2", {"Nx": 1}),
    "bias_qr2":    ("npn13G2", {"Nx": 8}),
    "bias_qr3":    ("npn13G2", {"Nx": 1}),
    "bias_rr1":    ("rppd", {"w": "1u", "l": "30u", "b": 0}),
    "bias_rr2":    ("rppd", {"w": "1u", "l": "24u", "b": 0}),
    "bias_rr3":    ("rppd", {"w": "1u", "l": "4u", "b": 0}),
    "bias_rsu":    ("rppd", {"w": "1u", "l": "69u", "b": 0}),
    # level shift and the VBCB and VTAIL followers
    "bias_rt":     ("rppd", {"w": "1u", "l": "38.4u", "b": 0}),
    "bias_qdl":    ("npn13G2", {"Nx": 4}),
    "bias_qfb":    ("npn13G2", {"Nx": 4}),
    "bias_qft":    ("npn13G2", {"Nx": 4}),
    "bias_qcf":    ("npn13G2", {"Nx": 8}),
    "bias_rcf":    ("rppd", {"w": "1u", "l": "11.3u", "b": 0}),
    "bias_rfb":    ("rppd", {"w": "1u", "l": "84.9u", "b": 0}),
    "bias_rft":    ("rppd", {"w": "1u", "l": "84.9u", "b": 0}),
    "bias_rtd":    ("rppd", {"w": "1u", "l": "3.8u", "b": 0}),
    "bias_cbcb":   ("cmim", {"w": "32.6u", "l": "163u"}),
    "bias_ctail":  ("cmim", {"w": "40.5u", "l": "81u"}),
    # VSINK follower
    "bias_qfs":    ("npn13G2", {"Nx": 4}),
    "bias_rcs":    ("rppd", {"w": "1u", "l": "12.4u", "b": 0}),
    "bias_rfs":    ("rppd", {"w": "1u", "l": "38.6u", "b": 0}),
    "bias_csink":  ("cmim", {"w": "36.5u", "l": "36.5u"}),
    # VBCAS diodes
    "bias_rcas1":  ("rppd", {"w": "1u", "l": "8.4u", "b": 0}),
    "bias_qc1":    ("npn13G2", {"Nx": 1}),
    "bias_qc2":    ("npn13G2", {"Nx": 1}),
    "bias_ccas":   ("cmim", {"w": "25u", "l": "25u"}),
    # VCOR replica and sink mirror
    "bias_rrep1":  ("rppd", {"w": "2u", "l": "8.2u", "b": 0}),
    "bias_rrep2":  ("rppd", {"w": "2u", "l": "9.48u", "b": 0}),
    "bias_qs":     ("npn13G2", {"Nx": 2}),
    "bias_res1":   ("rppd", {"w": "2u", "l": "2.05u", "b": 0}),
    "bias_res2":   ("rppd", {"w": "2u", "l": "2.05u", "b": 0}),
    "bias_qcr":    ("npn13G2", {"Nx": 1}),
    "bias_rcr":    ("rppd", {"w": "2u", "l": "10.1u", "b": 0}),
    "bias_ccor":   ("cmim", {"w": "60u", "l": "60u"}),
    # 3 Vbe VTOP clamp
    "bias_rtop":   ("rppd", {"w": "4u", "l": "12u", "b": 0}),
    "bias_qt1":    ("npn13G2", {"Nx": 1}),
    "bias_qt2":    ("npn13G2", {"Nx": 1}),
    "bias_qt3":    ("npn13G2", {"Nx": 1}),
    "bias_ctop":   ("cmim", {"w": "54.8u", "l": "54.8u"}),
    # quarter-scale dummy of the core behind VREF
    "bias_rd1":    ("rppd", {"w": "2u", "l": "8.2u", "b": 0}),
    "bias_rd2":    ("rppd", {"w": "2u", "l": "8.2u", "b": 0}),
    "bias_rd3":    ("rppd", {"w": "2u", "l": "8.2u", "b": 0}),
    "bias_rd4":    ("rppd", {"w": "2u", "l": "8.2u", "b": 0}),
    "bias_cdpu":   ("cmim", {"w": "44.75u", "l": "89.5u"}),
    "bias_qdcb":   ("npn13G2", {"Nx": 1}),
    "bias_rde1":   ("rppd", {"w": "2u", "l": "2.05u", "b": 0}),
    "bias_rde2":   ("rppd", {"w": "2u", "l": "2.05u", "b": 0}),
    "bias_rde3":   ("rppd", {"w": "2u", "l": "2.05u", "b": 0}),
    "bias_rde4":   ("rppd", {"w": "2u", "l": "2.05u", "b": 0}),
    "bias_qds":    ("npn13G2", {"Nx": 1}),
    "bias_rds1":   ("rppd", {"w": "2u", "l": "2.95u", "b": 0}),
    "bias_rds2":   ("rppd", {"w": "2u", "l": "2.95u", "b": 0}),
    "bias_rds3":   ("rppd", {"w": "2u", "l": "2.95u", "b": 0}),
    "bias_rds4":   ("rppd", {"w": "2u", "l": "2.95u", "b": 0}),
    "bias_qd1":    ("npn13G2", {"Nx": 1}),
    "bias_qd2":    ("npn13G2", {"Nx": 1}),
    "bias_rdl1":   ("rppd", {"w": "4u", "l": "4.4u", "b": 0}),
    "bias_rdl2":   ("rppd", {"w": "4u", "l": "4.4u", "b": 0}),
    "bias_rdl3":   ("rppd", {"w": "4u", "l": "4.4u", "b": 0}),
    "bias_rdl4":   ("rppd", {"w": "4u", "l": "4.4u", "b": 0}),
    "bias_qd3":    ("npn13G2", {"Nx": 1}),
    "bias_rdoff":  ("rppd", {"w": "2u", "l": "1u", "b": 0}),
    "bias_qd4":    ("npn13G2", {"Nx": 1}),
    "bias_rdc4":   ("rppd", {"w": "4u", "l": "8u", "b": 0}),
    "bias_rdfe1":  ("rppd", {"w": "2u", "l": "3.0u", "b": 0}),
    "bias_rdfe2":  ("rppd", {"w": "2u", "l": "3.0u", "b": 0}),
    "bias_rdfe3":  ("rppd", {"w": "2u", "l": "3.0u", "b": 0}),
    "bias_rdfe4":  ("rppd", {"w": "2u", "l": "3.0u", "b": 0}),
    "bias_rdf1":   ("rppd", {"w": "1u", "l": "5.6u", "b": 0}),
    "bias_rdf2":   ("rppd", {"w": "1u", "l": "5.6u", "b": 0}),
    "bias_rdf3":   ("rppd", {"w": "1u", "l": "5.6u", "b": 0}),
    "bias_rdf4":   ("rppd", {"w": "1u", "l": "5.6u", "b": 0}),
    "bias_qsr":    ("npn13G2", {"Nx": 1}),
    "bias_rref":   ("rppd", {"w": "1u", "l": "1.66u", "b": 0}),
    "bias_cref":   ("cmim", {"w": "57u", "l": "57u"}),
    "bias_tap":    ("ptap1", {"w": "1u", "l": "1u"}),
}

TABLES = {"biessa_core": CORE, "out_driver": DRIVER, "bias_net": BIAS}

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

# resistor sizes and transistor fingers for the Magic script, which finds the
# contacts from them
with open(sizes, "w") as file:
    file.write("# written by layout/devices.py\n")
    for name, (pcell, parameters) in DEVICES.items():
        if pcell == "rppd":
            width, length = (float(parameters[key].rstrip("u")) for key in ("w", "l"))
            file.write(f"set size({name}) {{{width} {length}}}\n")
        elif pcell == "npn13G2":
            file.write(f"set fingers({name}) {parameters['Nx']}\n")
