# Fixed devices of the Rolna core from the kit's SG13_dev PCells, one GDS each.
# Run as: klayout -zz -r layout/kit_cells.py -rd out=build/layout
import os
import pya

out = globals().get("out", "build/layout")
os.makedirs(out, exist_ok=True)

# name, PCell, parameters
cells = [
    ("npn13G2_nx1", "npn13G2", {"Nx": 1}),
    ("npn13G2_nx8", "npn13G2", {"Nx": 8}),
    ("rppd_w1_l5p6", "rppd", {"w": "1u", "l": "5.6u", "b": 0}),
    ("rppd_w8_l0p5", "rppd", {"w": "8u", "l": "0.5u", "b": 0}),
    ("rppd_w4p16_l0p5", "rppd", {"w": "4.16u", "l": "0.5u", "b": 0}),
    ("rppd_w1p04_l0p5", "rppd", {"w": "1.04u", "l": "0.5u", "b": 0}),
    ("rppd_w2_l28p8", "rppd", {"w": "2u", "l": "28.8u", "b": 0}),
    ("rppd_w0p5_l34", "rppd", {"w": "0.5u", "l": "34u", "b": 0}),
    ("rppd_w0p5_l90", "rppd", {"w": "0.5u", "l": "90u", "b": 0}),
    ("rppd_w8_l1", "rppd", {"w": "8u", "l": "1u", "b": 0}),
    ("rppd_w0p5_l83p4", "rppd", {"w": "0.5u", "l": "83.4u", "b": 0}),
    ("rppd_w1_l3p6", "rppd", {"w": "1u", "l": "3.6u", "b": 0}),
    ("rppd_w1_l11p3", "rppd", {"w": "1u", "l": "11.3u", "b": 0}),
]

# One layout a PCell: the kit's PCells misbehave when several share one.
# Magic reads each GDS readonly, so the kit's own layers (EXTBlock over the
# rppd body among them) reach the written GDS unchanged.
for name, pcell_name, parameters in cells:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    pcell = layout.create_cell(pcell_name, "SG13_dev", parameters)
    if pcell is None:
        # KLayout exits 0 on SystemExit with a message, so fail by an exception.
        # The library is missing when KLAYOUT_PATH is wrong or when the kit's
        # PCell code failed to load.
        raise RuntimeError("kit_cells: no SG13_dev %s (is KLAYOUT_PATH set?)" % pcell_name)
    static = layout.cell(layout.convert_cell_to_static(pcell.cell_index()))
    static.name = name
    layout.delete_cell(pcell.cell_index())
    layout.write(os.path.join(out, name + ".gds"))
    box = static.dbbox()
    print("%s: %.3f x %.3f um, origin %.3f %.3f" % (name, box.width(), box.height(), box.left, box.bottom))
