# Layout views of the drawn core for the datasheet: doc/img/preamp.png, doc/img/shaper.png.
# Run after layout/core.py: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')
os.makedirs(os.path.join(ROOT, 'doc', 'img'), exist_ok=True)
for cell, width in (('preamp', 500), ('shaper', 900)):
    view = pya.LayoutView()
    view.load_layout(os.path.join(ROOT, 'build', 'layout', cell + '.gds'))
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height = int(width * bbox.height() / bbox.width()) + 1
    view.save_image(os.path.join(ROOT, 'doc', 'img', cell + '.png'), width, height)
