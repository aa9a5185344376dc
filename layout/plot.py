# doc/stage1-layout.png from build/layout/stage1.gds (make layout-png)
import os
import pya

lv = pya.LayoutView()
lv.load_layout(os.environ.get("STAGE1_GDS", "build/layout/stage1.gds"))
lv.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.zoom_fit()
lv.save_image(os.environ.get("STAGE1_PNG", "doc/stage1-layout.png"), 1200, 1200)
