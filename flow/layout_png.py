"""Render the routed dll_control from a flow run folder as doc/layout.png.

Run with the flow's Python, which has the klayout module:
    $PYTHON_EXE flow/layout_png.py RUN_FOLDER doc/layout.png
where RUN_FOLDER is the WORK_HOME of a flow run, such as the orfs folder of a flow bench run.
"""

import os
import pathlib
import re
import struct
import sys
import zlib

import klayout.lay as lay

GENERATOR = "flow/layout_png.py"
DESIGN = "asap7/dll_control/base"
SIZE = 640
COLOURS = {"M1": 0x4f81ff, "M2": 0xff4040, "M3": 0x40c040, "M4": 0xffd040, "M5": 0xc060ff,
           "M6": 0x40e0e0, "M7": 0xff9030, "BOUNDARY": 0x909090}
DRAWING = re.compile(r"^\d+\s*/\s*0\s+(\w+) drawing$")


def text_chunk(key, value):
    body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    return struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))


def name_generator(png):
    """Put the generator's name in a tEXt chunk right after the header chunk."""
    data = png.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise SystemExit(f"{png} is not a PNG")
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    png.write_bytes(data[:end] + text_chunk("Software", GENERATOR) + data[end:])


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    work, png = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    gds = work / "results" / DESIGN / "6_final.gds"
    if not gds.is_file():
        raise SystemExit(f"no routed layout at {gds}")
    platform = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout"

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(platform / "asap7.lyp"))
    view.max_hier()

    # METAL LAYERS ONLY
    # The cells' own layers below M1 would hide the wires at this size, and vias add nothing.
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        match = DRAWING.match(node.name)
        colour = COLOURS.get(match[1]) if match else None
        node.visible = colour is not None
        if colour is not None:
            node.fill_color = node.frame_color = colour
            node.dither_pattern = 1 if match[1] == "BOUNDARY" else 0
            node.transparent = True
        properties.next()

    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), SIZE, SIZE)
    name_generator(png)


if __name__ == "__main__":
    main()
