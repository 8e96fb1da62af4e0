# ----------------------------------------------------------------------------
# datasheet_picture.py : layout picture of a cell for its datasheet
# ----------------------------------------------------------------------------

import struct
import sys
import zlib

import klayout.lay as lay

SCRIPT = "char/datasheet_picture.py"
USAGE  = "usage: python char/datasheet_picture.py CELL GDS LYP PNG"

# Largest picture in pixels, the cell's aspect kept
WIDTH  = 800
HEIGHT = 300


def draw(cell, gds, lyp, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.load_layer_props(lyp)

    layout = view.cellview(index).layout()
    found  = layout.cell(cell)
    if found is None:
        raise SystemExit(f"picture: {gds} has no cell {cell}")
    view.select_cell(found.cell_index(), index)
    view.max_hier()
    box = found.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise SystemExit(f"picture: {cell} in {gds} is empty")

    scale  = min(WIDTH / box.width(), HEIGHT / box.height())
    width  = round(box.width() * scale)
    height = round(box.height() * scale)
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)


# A PNG holds no lines, so a text chunk after the header names the generator
def label(cell, gds, png):
    with open(png, "rb") as stream:
        data = stream.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise SystemExit(f"picture: {png} is no PNG")
    end     = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    text    = f"{cell}.png : layout picture written by {SCRIPT} from {gds}, do not edit"
    content = b"Comment\x00" + text.encode("latin-1")
    chunk   = struct.pack(">I", len(content)) + b"tEXt" + content \
        + struct.pack(">I", zlib.crc32(b"tEXt" + content) & 0xFFFFFFFF)
    with open(png, "wb") as stream:
        stream.write(data[:end] + chunk + data[end:])


def main(arguments):
    if len(arguments) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    cell, gds, lyp, png = arguments
    draw(cell, gds, lyp, png)
    label(cell, gds, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
