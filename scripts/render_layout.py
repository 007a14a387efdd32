# Render a GDS to a small PNG with KLayout in batch mode:
#   klayout -zz -r scripts/render_layout.py -rd gds=build/layout/holsa_sc_core.gds \
#       -rd png=doc/plots/holsa_sc_core_layout.png [-rd lyp=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp]
# Variables gds and png are required; lyp (layer colours) and width (pixels, default 900) are optional.
import os
import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("render_layout: give -rd gds=FILE -rd png=FILE")
lyp = globals().get("lyp") or os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width = int(globals().get("width") or 900)

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()) + 20)
view.save_image(png, width, height)
print(f"render_layout: {png}, {width} x {height} px, cell box {box.width():.2f} x {box.height():.2f} um")
