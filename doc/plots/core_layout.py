"""Draws doc/core_layout.png and doc/core_devices.png from build/layout/voudac_core.gds (make layout)
with the kit's layer colours: the whole core, then the mirrors and the sampling gate under the DAC
array with met3, the MIM layer and met4 hidden."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "layout" / "voudac_core.gds"
PNG = ROOT / "doc" / "core_layout.png"
DEVICES = ROOT / "doc" / "core_devices.png"
ARRAY = {(70, 20), (89, 44), (71, 20), (70, 44)}  # met3, capm, met4, via3
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if not GDS.is_file():
        print(f"{GDS} is missing: run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS))
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 1400, 600)
    print(f"wrote {PNG}")

    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if (properties.source_layer, properties.source_datatype) in ARRAY:
            hidden = properties.dup()
            hidden.visible = False
            view.set_layer_properties(layer, hidden)
        layer.next()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(db.DBox(box.left, box.bottom, box.right, box.bottom + 0.62 * box.height()))
    view.save_image(str(DEVICES), 1400, 420)
    print(f"wrote {DEVICES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
