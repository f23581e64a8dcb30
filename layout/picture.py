# gds, png and lyp come from klayout's -rd options, target (the make target) and
# size (720x640) may. The PNG records in a text chunk that this script made it and
# from which layout.
import struct
import zlib

import pya

WIDTH, HEIGHT = (int(v) for v in globals().get("size", "720x640").split("x"))
TARGET = globals().get("target", "picture")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)

# tEXt chunk after IHDR
note = f"{view.cellview(0).cell.name} layout from {gds}, drawn by layout/picture.py (make {TARGET})"
with open(png, "rb") as stream:
    data = stream.read()
body = b"Comment\0" + note.encode("latin-1")
chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
ihdr_end = 8 + 8 + 13 + 4
with open(png, "wb") as stream:
    stream.write(data[:ihdr_end] + chunk + data[ihdr_end:])
