import argparse
import pathlib
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("plot_layout: no klayout module in this Python; run it with $PYTHON_EXE")

# LAYERS (GDS layer, datatype, colour, name)
LAYERS = [
    (64, 20, 0xC8C8A0, "nwell"),
    (65, 20, 0x30B030, "diff"),
    (65, 44, 0x90E090, "tap"),
    (66, 20, 0xE03030, "poly"),
    (67, 20, 0x9A6BD0, "li"),
    (68, 20, 0x3070F0, "met1"),
    (69, 20, 0xF0A020, "met2"),
    (70, 20, 0x20C0C0, "met3"),
    (71, 20, 0xD040A0, "met4"),
    (89, 44, 0x604020, "mim"),
]
FRAME_LAYER = (1000, 0)
TITLE_LAYER = (1001, 0)


class PlotError(Exception):
    pass


def read_top(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, "rb") as handle:
        head = handle.read(4)
    # a GDSII stream opens with the HEADER record (length 6, type 0x00, data type 0x02)
    if head != b"\x00\x06\x00\x02":
        raise PlotError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlotError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise PlotError(f"{path}: cell {top.name} is empty")
    return layout, top


def size_um(layout, top):
    box = top.dbbox()
    return box.width(), box.height()


def annotate(layout, top, title):
    box = top.bbox()
    margin = max(box.width(), box.height()) // 100 + 1
    frame = db.Region(box.enlarged(margin)) - db.Region(box)
    top.shapes(layout.layer(*FRAME_LAYER)).insert(frame)

    generator = db.TextGenerator.default_generator()
    plain = generator.text(title, layout.dbu, 1.0)
    text = generator.text(title, layout.dbu, 0.95 * box.width() / max(plain.bbox().width(), 1))
    text.move(box.left, box.top + 3 * margin)
    top.shapes(layout.layer(*TITLE_LAYER)).insert(text)


def render(layout, top, out, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.clear_layers()
    styles = [(layer, datatype, colour, 3) for layer, datatype, colour, _ in LAYERS]
    styles += [(*FRAME_LAYER, 0x000000, 0), (*TITLE_LAYER, 0x000000, 0)]
    for layer, datatype, colour, pattern in styles:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = top.dbbox()
    for layer in (FRAME_LAYER, TITLE_LAYER):
        box += top.dbbox_per_layer(layout.layer(*layer))
    box = box.enlarged(box.width() / 50, box.height() / 50)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(out), width, height, 0, 0, 0, box, False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a drawn cell from its GDS")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--run", required=True, help="the command that made the GDS, for the title")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    args = parser.parse_args(argv)

    try:
        layout, top = read_top(args.gds)
    except PlotError as error:
        sys.exit(f"plot_layout: {error}")
    width, height = size_um(layout, top)
    title = f"{top.name}  {width:.2f} x {height:.2f} um  ({args.run})"
    annotate(layout, top, title)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    render(layout, top, args.out, args.width)
    print(f"{args.out}: {title}")


if __name__ == "__main__":
    main()
