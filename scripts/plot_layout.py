"""Layout plot of the core, the drive path and the test channel"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

built = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Read the drawn cells into one layout
layout = db.Layout()
DRIVE = ("decode", "ls_hv", "ls_hv", "ls_hv")
for cell in ("boot", "fls", "ostack", "tdiv", "cmp") + tuple(sorted(set(DRIVE))):
    print(f"reading {built}/{cell}.gds")
    layout.read(f"{built}/{cell}.gds")

# Place fls and ostack under boot
top = layout.create_cell("core")
boot = layout.cell("boot")
box = boot.bbox()
unit = layout.dbu
top.insert(db.DCellInstArray(boot.cell_index(), db.DTrans(0, 0)))
x = box.left * unit + 60
y = box.bottom * unit - 10
for name in ("fls", "ostack"):
    cell = layout.cell(name)
    cb = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - cb.left, y - cb.top)))
    x += cb.width() + 15

# Place the drive path beside them, the shifters abutted
for name in DRIVE:
    cell = layout.cell(name)
    cb = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - cb.left, y - cb.top)))
    x += cb.width() + (0 if name == "ls_hv" else 15)

# Place the test channel beside boot, tdiv above cmp
x = box.right * unit + 20
y = box.top * unit
for name in ("tdiv", "cmp"):
    cell = layout.cell(name)
    cb = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - cb.left, y - cb.top)))
    y -= cb.height() + 15

# Render the whole hierarchy
plot = os.path.join(built, "core_plot.gds")
layout.write(plot)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(plot, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 900)
os.remove(plot)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
