# python3 layout/picture.py LAYOUT.gds PICTURE.png
# A small picture of a drawn block in the kit's layer colours.
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1:3]
if not os.path.isfile(source):
    sys.exit(f"{source}: no such layout")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit(f"{properties}: no layer properties of the kit")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
try:
    view.load_layout(source, True)
except RuntimeError as error:
    sys.exit(f"{source}: unreadable layout: {error}")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(target, 640, 640, 0, 0, 0, db.DBox(), False)

# a text chunk before IEND that names the generator
note = b"Comment\0made by layout/picture.py from " + os.path.basename(source).encode()
chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
with open(target, "rb") as picture:
    data = picture.read()
end = data.rindex(b"IEND") - 4
with open(target, "wb") as picture:
    picture.write(data[:end] + chunk + data[end:])
