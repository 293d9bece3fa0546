# ----------------------------------------------------------------------------
# layout_png.py : KLayout picture of one cell's GDS for its datasheet
# ----------------------------------------------------------------------------
#
#   klayout -zz -r doc/layout_png.py -rd gds=build/gds/CELL.gds -rd out=F.png
#
# Draws diffusion, poly, li1, met1, the contacts and the lvt and hvt implants
# in the kit's colours, 900 pixels wide, and fails when the picture is missing
# or 50 KB or more.

import os
import struct
import sys
import zlib

import pya

LAYERS = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (66, 20): "poly",
    (66, 44): "licon",
    (67, 20): "li1",
    (67, 44): "mcon",
    (68, 20): "met1",
    (78, 44): "hvtp",
    (125, 44): "lvtn",
}
LIMIT = 50 * 1024


# A text chunk after the header names the generator, as a first line would.
def mark(path, text):
    with open(path, "rb") as handle:
        data = handle.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        sys.exit("layout_png: %s is not a PNG" % path)
    body = b"tEXt" + b"Comment\x00" + text.encode("ascii")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)
    with open(path, "wb") as handle:
        handle.write(data[:33] + chunk + data[33:])


def main():
    gds = globals().get("gds")
    out = globals().get("out")
    if not gds or not out:
        sys.exit("layout_png: give -rd gds=FILE -rd out=FILE")
    if not os.path.isfile(gds):
        sys.exit("layout_png: no GDS file %s" % gds)
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(lyp):
        sys.exit("layout_png: no layer properties at %s" % lyp)

    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()

    # only the listed layers, each with its fill
    shown = 0
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        visible = (props.source_layer, props.source_datatype) in LAYERS
        props.visible = visible
        shown += visible
        view.set_layer_properties(it, props)
        it.next()
    if shown == 0:
        sys.exit("layout_png: none of the drawn layers is in %s" % lyp)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.1, 0.1)
    width = 900
    height = int(round(width * box.height() / box.width()))
    view.save_image_with_options(out, width, height, 0, 0, 0, box, False)
    size = os.path.getsize(out) if os.path.isfile(out) else 0
    if size == 0:
        sys.exit("layout_png: KLayout wrote no picture to %s" % out)
    mark(out, "%s : drawn by doc/layout_png.py from %s" % (os.path.basename(out), gds))
    size = os.path.getsize(out)
    if size >= LIMIT:
        sys.exit("layout_png: %s is %d bytes, at or over %d" % (out, size, LIMIT))
    print("layout_png: %s, %dx%d, %d bytes" % (out, width, height, size))


main()
