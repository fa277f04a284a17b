# ==============================================================================
#  pictures.py    Renders cell GDS files to PNG pictures
# ==============================================================================

import argparse
import os
import sys
import tempfile

import klayout.db as kdb
import klayout.lay as klay

# ------------------------------------------------------------------------------
#  Picture settings
# ------------------------------------------------------------------------------

BACKGROUNDS    = {"white": ("#ffffff", "#000000"), "dark": ("#000000", "#ffffff")}
MARGIN         = 0.06       # of the longer cell side
BAR_LENGTHS    = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100)
BAR_SHARE      = 0.5        # longest bar, as a share of the cell width
BAR_THICKNESS  = 10         # pixels
LABEL_HEIGHT   = 36         # pixels
LABEL_GAP      = 14         # pixels
OVERSAMPLING   = 2

# Layer of the scale bar; it lives in memory only and is never written
BAR_LAYER      = (10000, 0)


def fail(message):
    sys.exit(f"pictures.py: {message}")


# ------------------------------------------------------------------------------
#  Scale bar
# ------------------------------------------------------------------------------

def bar_length(width):
    fitting = [length for length in BAR_LENGTHS if length <= BAR_SHARE * width]
    return fitting[-1] if fitting else BAR_LENGTHS[0]


def bar_label(length):
    return f"{length:g} um"


# Bar and label go into the top cell below the drawing, sized in pixels of the
# finished picture, so they read the same for every cell
def add_scale_bar(view, layout, top, box, margin, pixel, colour):
    length = bar_length(box.width())
    left = box.left + margin / 2
    bar_top = box.bottom - margin
    bar_bottom = bar_top - BAR_THICKNESS * pixel

    generator = kdb.TextGenerator.default_generator()
    label = generator.text(bar_label(length), layout.dbu, 1.0)
    label_box = label.bbox()
    scale = LABEL_HEIGHT * pixel / (label_box.height() * layout.dbu)
    label_bottom = bar_bottom - (LABEL_GAP + LABEL_HEIGHT) * pixel
    shift = kdb.ICplxTrans(1.0, 0, False, round(left / layout.dbu), round(label_bottom / layout.dbu))
    origin = kdb.ICplxTrans(scale, 0, False, -label_box.left * scale, -label_box.bottom * scale)
    label = label.transformed(shift * origin)

    index = layout.layer(*BAR_LAYER)
    shapes = top.shapes(index)
    shapes.insert(kdb.DBox(left, bar_bottom, left + length, bar_top))
    shapes.insert(label)

    properties = klay.LayerPropertiesNode()
    properties.source = f"{BAR_LAYER[0]}/{BAR_LAYER[1]}@1"
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = 0
    properties.name = "scale bar"
    view.insert_layer(view.end_layers(), properties)
    return length


# ------------------------------------------------------------------------------
#  Rendering
# ------------------------------------------------------------------------------

def render(gds, lyp, folder, width, height_limit, background):
    if not os.path.isfile(gds):
        fail(f"no GDS file {gds}")
    name = os.path.splitext(os.path.basename(gds))[0]
    paper, ink = BACKGROUNDS[background]

    view = klay.LayoutView()
    try:
        view.load_layout(gds, True)
    except RuntimeError as error:
        fail(f"can't read {gds}: {error}")
    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} holds {len(tops)} top cells, not one")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"the top cell {top.name} of {gds} is empty")

    try:
        view.load_layer_props(lyp)
    except RuntimeError as error:
        fail(f"can't read the layer properties {lyp}: {error}")
    if view.begin_layers().at_end():
        fail(f"the layer properties {lyp} name no layer")
    view.set_config("background-color", paper)
    view.set_config("grid-visible", "false")

    # The picture frame: margins round the cell and a band below for the bar.
    # A narrow cell is drawn narrower than WIDTH so that its picture stays
    # within HEIGHT_LIMIT; a one-site cell would otherwise be 9000 px tall.
    margin = MARGIN * max(box.width(), box.height())
    bar_pixels = BAR_THICKNESS + LABEL_GAP + LABEL_HEIGHT
    pixel = max((box.width() + 2 * margin) / width,
                (box.height() + 3 * margin) / (height_limit - bar_pixels))
    band = 2 * margin + bar_pixels * pixel
    frame = kdb.DBox(box.left - margin, box.bottom - band, box.right + margin, box.top + margin)
    width = int(round(frame.width() / pixel))
    height = int(round(frame.height() / pixel))

    length = add_scale_bar(view, layout, top, box, margin, pixel, ink)
    view.max_hier()

    # Written through a temporary file, so a failed run leaves no partial PNG
    target = os.path.join(folder, f"{name}.png")
    handle, temporary = tempfile.mkstemp(suffix=".png", dir=folder)
    os.close(handle)
    try:
        view.save_image_with_options(temporary, width, height, 0, OVERSAMPLING, 0, frame, False)
        if os.path.getsize(temporary) == 0:
            fail(f"KLayout wrote no picture of {gds}")
        os.replace(temporary, target)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)
    print(f"pictures: {target}, {width}x{height} px, bar {bar_label(length)}")


def main():
    parser = argparse.ArgumentParser(description="Render cell GDS files to PNG pictures.")
    parser.add_argument("--lyp", required=True, help="KLayout layer properties of the kit")
    parser.add_argument("--out", required=True, help="folder of the pictures")
    parser.add_argument("--width", type=int, default=1600, help="picture width in pixels")
    parser.add_argument("--height-limit", type=int, default=4000, help="tallest picture in pixels")
    parser.add_argument("--background", choices=sorted(BACKGROUNDS), default="white")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()

    if not os.path.isfile(args.lyp):
        fail(f"no layer properties file {args.lyp}")
    if args.width < 200 or args.height_limit < 200:
        fail(f"pictures of {args.width} by at most {args.height_limit} px are too small for the scale bar")
    os.makedirs(args.out, exist_ok=True)
    for gds in args.gds:
        render(gds, args.lyp, args.out, args.width, args.height_limit, args.background)


if __name__ == "__main__":
    main()
