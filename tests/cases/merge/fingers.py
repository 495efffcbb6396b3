import os
import sys

pdk = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [pdk, pdk + "/pycell4klayout-api/source/python"]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

name, kind, fingers, folder = sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
metal1, label, poly, contact, nwell = (layout.layer(*spec) for spec in ((8, 0), (8, 25), (5, 0), (6, 0), (31, 0)))


def box(layer, left, bottom, right, top_edge):
    top.shapes(layer).insert(db.Box(left, bottom, right, top_edge))


# one finger of 1 um per ng, l 0.5 um
device = layout.create_cell(kind, "SG13_dev", {"w": f"{fingers}u", "l": "0.5u", "ng": str(fingers)})
top.insert(db.CellInstArray(device.cell_index(), db.Trans(0, 0)))
columns = [880 * i for i in range(fingers + 1)]
sources, drains = columns[0::2], columns[1::2]

# sources strapped below, drains above
for x in sources:
    box(metal1, x + 70, -500, x + 230, 0)
box(metal1, sources[0] + 70, -500, sources[-1] + 230, -340)
for x in drains:
    box(metal1, x + 70, 1000, x + 230, 1500)
box(metal1, drains[0] + 70, 1340, drains[-1] + 230, 1500)

# gate bar and its contact
box(poly, -400, 1180, columns[-1] - 340, 1480)
box(contact, -300, 1250, -140, 1410)
box(metal1, -370, 1180, -70, 1480)

# body tap
tap = layout.create_cell("ntap1" if kind == "pmosHV" else "ptap1", "SG13_dev", {"w": "2u", "l": "2u"})
top.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, -3200)))
if kind == "pmosHV":
    box(nwell, -1000, -3800, columns[-1] + 1000, 2000)

for text, x, y in (("s", 150, -420), ("d", drains[-1] + 150, 1420), ("g", -220, 1330), ("b", 1000, -2200)):
    top.shapes(label).insert(db.Text(text, db.Trans(x, y)))
os.makedirs(folder, exist_ok=True)
layout.write(os.path.join(folder, name + ".gds"))
