"""Write a PNG picture of one cell of a GDS in the kit's layer colours.

The cell is drawn with all hierarchy levels expanded, on a black background,
with the layer properties of the kit, $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/
tech/sg13g2.lyp, framed on the cell's bounding box plus a margin of 5 % of its
longer side on every side. The picture is WIDTH pixels wide (default 1200) and
as high as that frame's aspect ratio asks. Rendered by a standalone (no GUI)
klayout.lay.LayoutView.

usage: $PYTHON_EXE layout_png.py GDS TOPCELL OUT.png [--width PIXELS]

Exit 0 with one line "layout_png: wrote OUT.png (WxH px)"; exit 1 with
"layout_png: FAIL: ..." when the GDS is missing or unreadable, the cell is
missing or empty, PDK_ROOT is unset or the .lyp missing or unreadable, or the
image is not written, unreadable, of the wrong size or one flat colour (then
no OUT.png is left behind); exit 2 on bad usage.
"""
import argparse
import os
import sys

try:
    import klayout.lay as lay
except ImportError as e:  # a Python without KLayout cannot draw: say so
    sys.exit(f"layout_png: FAIL: no klayout.lay module in {sys.executable}: {e}")

KIT = "ihp-sg13g2"  # the project's only kit; its .lyp holds its layer numbers
LYP_IN_KIT = ("libs.tech", "klayout", "tech", "sg13g2.lyp")
MARGIN = 0.05  # of the cell's longer side, on every side
DEFAULT_WIDTH = 1200
MIN_WIDTH, MAX_WIDTH = 16, 20000  # beyond these the picture is useless or huge
BACKGROUND = "#000000"  # the kit's layer colours are chosen for a dark background
TEXT_FONT = "2"  # font 0 is too small to read at 1200 px, font 1 blurs


class Fail(Exception):
    pass


def width_arg(text):
    try:
        w = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text}")
    if not MIN_WIDTH <= w <= MAX_WIDTH:
        raise argparse.ArgumentTypeError(f"{w} is not in {MIN_WIDTH}..{MAX_WIDTH}")
    return w


def parse(argv):
    ap = argparse.ArgumentParser(prog="layout_png.py", description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("topcell")
    ap.add_argument("out")
    ap.add_argument("--width", type=width_arg, default=DEFAULT_WIDTH, metavar="PIXELS")
    return ap.parse_args(argv)  # argparse exits 2 on bad usage


def layer_props_file():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise Fail("PDK_ROOT is not set (the kit's layer properties file is found under it)")
    lyp = os.path.join(root, KIT, *LYP_IN_KIT)
    if not os.path.isfile(lyp):
        raise Fail(f"no layer properties file {lyp} (is the kit {KIT} under PDK_ROOT={root}?)")
    return lyp


def render(gds, topcell, out, width):
    lyp = layer_props_file()
    if not os.path.isfile(gds):
        raise Fail(f"no GDS file {gds}")
    view = lay.LayoutView()
    try:
        cv = view.load_layout(gds, False)
    except RuntimeError as e:
        raise Fail(f"cannot read GDS {gds}: {e}")
    layout = view.cellview(cv).layout()
    cell = layout.cell(topcell)
    if cell is None:
        names = " ".join(sorted(c.name for c in layout.top_cells()))
        raise Fail(f"no cell {topcell} in {gds} (top cells: {names or 'none'})")
    bbox = cell.dbbox()
    if bbox.empty() or bbox.width() <= 0 or bbox.height() <= 0:
        raise Fail(f"cell {topcell} in {gds} has no shapes to draw")
    view.cellview(cv).cell = cell
    try:
        view.load_layer_props(lyp, cv, True)  # layers the .lyp lacks get default colours
    except RuntimeError as e:
        raise Fail(f"cannot read layer properties file {lyp}: {e}")
    if view.begin_layers().at_end():
        raise Fail(f"layer properties file {lyp} gave no layers")
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", TEXT_FONT)
    view.max_hier()  # after the cell is chosen: the depth is that cell's
    # zoom_fit frames the view's own (square) viewport; the picture's frame
    # is the cell plus margin, so the box is set and rendered explicitly.
    m = MARGIN * max(bbox.width(), bbox.height())
    frame = bbox.enlarged(m, m)
    height = max(1, round(width * frame.height() / frame.width()))
    view.zoom_box(frame)
    try:
        view.save_image_with_options(out, width, height, 1, 1, 1, frame, False)
    except RuntimeError as e:
        raise Fail(f"cannot write {out}: {e}")
    check_image(out, width, height)
    return width, height


def check_image(out, width, height):
    """The written file is a PNG of the asked size with more than one colour."""
    if not os.path.isfile(out) or os.path.getsize(out) == 0:
        raise Fail(f"image {out} was not written")
    with open(out, "rb") as f:
        if f.read(8) != b"\x89PNG\r\n\x1a\n":
            raise Fail(f"image {out} is not a PNG")
    try:
        pixels = lay.PixelBuffer.read_png(out)
    except RuntimeError as e:
        raise Fail(f"image {out} cannot be read back: {e}")
    if (pixels.width(), pixels.height()) != (width, height):
        raise Fail(f"image {out} is {pixels.width()}x{pixels.height()}, not {width}x{height}")
    data = pixels.to_bytes()[8:]  # after the header (width, height): ARGB32 pixels
    if data == data[:4] * (len(data) // 4):
        raise Fail(f"image {out} is one flat colour (nothing drawn)")


def main(argv):
    a = parse(argv)
    try:
        # A failed run leaves no picture, not even an older one.
        if os.path.lexists(a.out):
            os.remove(a.out)
        w, h = render(a.gds, a.topcell, a.out, a.width)
    except Exception as e:
        if os.path.lexists(a.out):
            os.remove(a.out)
        msg = str(e) if isinstance(e, Fail) else f"{type(e).__name__}: {e}"
        print(f"layout_png: FAIL: {msg}", file=sys.stderr)
        return 1
    print(f"layout_png: wrote {a.out} ({w}x{h} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
