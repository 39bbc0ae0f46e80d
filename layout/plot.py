# klayout -zz -r layout/plot.py -rd gds=build/layout/arlem_frontend.gds -rd png=doc/layout.png
import os
import struct
import zlib

import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
shown = {"64/20", "65/20", "65/44", "66/20", "66/13", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(kit)
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = node.source.split("@")[0] in shown
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 500, 1400)

# name the script in the image, as a PNG text chunk ahead of IEND
with open(png, "rb") as stream:
    data = stream.read()
text = b"Software\x00layout/plot.py from " + os.path.basename(gds).encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
end = data.rindex(b"IEND") - 4
with open(png, "wb") as stream:
    stream.write(data[:end] + chunk + data[end:])
