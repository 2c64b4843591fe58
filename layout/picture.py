# =============================================================================
# picture.py  PNG of a drawn cell with the kit's layer colours
# =============================================================================

import os

import klayout.lay as lay


def save_png(layout, top, path, pixels_per_um):
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                                       'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'))
    view.max_hier()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')

    frame = top.dbbox().enlarged(0.2, 0.2)
    view.zoom_box(frame)
    view.save_image(path, int(frame.width() * pixels_per_um), int(frame.height() * pixels_per_um))
