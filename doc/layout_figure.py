# ============================================================================
# layout_figure.py      PNG of a drawn leaf for the documents
# ============================================================================
# Run as: klayout -zz -rd gds=FILE -rd png=FILE -r doc/layout_figure.py
# The caption names the drawing script by its git blob, which fixes the run.

import os
import subprocess

import pya

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 960, 690

view = pya.LayoutView()
view.load_layout(gds)  # noqa: F821 (set by -rd)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2.5")
view.max_hier()

# Caption as a text object below the cell, drawn in the view only
layout = view.cellview(0).layout()
top = view.cellview(0).cell
box = top.dbbox()
caption = layout.layer(255, 0)
script = f"layout/{top.name}.tcl"
blob = subprocess.run(["git", "hash-object", script],
                      capture_output=True, text=True, check=True).stdout.strip()
text = f"{top.name}: make layout from {script} (blob {blob[:10]}), "
text += f"{box.width():.1f} x {box.height():.1f} um"
top.shapes(caption).insert(pya.DText(text, box.left, box.bottom - 6.0))
props = pya.LayerPropertiesNode()
props.source = "255/0"
props.frame_color = 0x000000
view.insert_layer(view.end_layers(), props)

view.zoom_box(pya.DBox(box.left - 3, box.bottom - 10, box.right + 3, box.top + 3))
view.save_image(png, WIDTH, HEIGHT)  # noqa: F821
print(f"layout_figure: {png}")  # noqa: F821
