"""Picture of the OTA layout for the datasheet: doc/ota_layout.png from build/layout/ota.gds.

Usage: build/venv/bin/python layout/ota_png.py build/layout/ota.gds doc/ota_layout.png   (make layout-png)
"""
import os
import sys

import klayout.lay as lay

LYP = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'
# the layers that show the floorplan; the rest (implants, markers, fill blocks) hide it
SHOWN = {'Activ.drawing', 'GatPoly.drawing', 'NWell.drawing', 'pSD.drawing', 'Metal1.drawing',
         'Metal2.drawing', 'Metal3.drawing', 'Metal5.drawing', 'MIM.drawing', 'TopMetal1.drawing',
         'Metal3.pin'}


def main(gds, png, width=640):
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'true')
    view.set_config('default-text-size', '2')
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = node.name in SHOWN
        it.next()
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print('%s: %d x %d px, %.0f kB' % (png, width, height, os.path.getsize(png) / 1024))


if __name__ == '__main__':
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else ('build/layout/ota.gds', 'doc/ota_layout.png')))
