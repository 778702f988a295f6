# Plots of the drawn blocks
# Generates doc/BLOCK_layout.png from build/layout/BLOCK.gds for each block
# named on the command line (every drawn block by default), with the block's
# outline, the names of the pins of its LEF abstract and a scale bar.

import math
import os
import re
import subprocess
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    import pya as db
    import pya as lay

BLOCKS = ["gm", "quad", "core", "load", "bias"]
WIDTH = 900
HIDDEN = {"pSD", "nSD", "EXTBlock", "ThickGateOx", "Substrate", "PWell"}

# Annotation layers, above every layer of the kit
OUTLINE = db.LayerInfo(1001, 0, "outline")
LEADER = db.LayerInfo(1002, 0, "leader")
NOTE = db.LayerInfo(1003, 0, "note")


def pin_labels(layout, cell, lef):
    """The top cell's labels of the abstract's pins, by name, with their places."""
    with open(lef) as file:
        pins = set(re.findall(r"^\s*PIN (\S+)", file.read(), re.M))
    labels = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.dtext.string in pins:
                labels.setdefault(shape.dtext.string, (shape.dtext.x, shape.dtext.y))
    missing = pins - set(labels)
    if missing:
        raise SystemExit(f"plot: {block_name(lef)} has no label for pin {', '.join(sorted(missing))}")
    return labels


def drawn_at():
    """The commit whose layout scripts drew the blocks, marked when they differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "layout", "cells"]).returncode
    return commit + (" with changes" if changed else "")


def block_name(lef):
    return os.path.basename(lef).rsplit(".", 1)[0]


def drop_texts(layout):
    """Remove every text, so that only the annotations are written."""
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            for shape in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(shape)


def spread(places, gap, low, high):
    """Move sorted label places apart by at least gap, inside low and high."""
    placed = []
    for place in places:
        placed.append(max(place, placed[-1] + gap) if placed else max(place, low))
    overflow = placed[-1] - high if placed else 0
    if overflow > 0:
        placed = [place - overflow for place in placed]
        for index in range(len(placed) - 2, -1, -1):
            placed[index] = min(placed[index], placed[index + 1] - gap)
    return placed


def scale_length(width):
    """A round length near a fifth of the block's width."""
    target = width / 5
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


def plot(block):
    gds = f"build/layout/{block}.gds"
    png = f"doc/{block}_layout.png"
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    box = cell.dbbox()
    size = max(box.width(), box.height())
    text_size = size / 40
    labels = pin_labels(layout, cell, f"build/lef/{block}.lef")
    drop_texts(layout)

    # Draw the outline and the pin names out to the sides with leaders
    outline = layout.layer(OUTLINE)
    leader = layout.layer(LEADER)
    note = layout.layer(NOTE)
    cell.shapes(outline).insert(db.DPath([db.DPoint(box.left, box.bottom), db.DPoint(box.right, box.bottom),
                                          db.DPoint(box.right, box.top), db.DPoint(box.left, box.top),
                                          db.DPoint(box.left, box.bottom)], size / 400))
    margin = size / 4
    centre = box.center().x
    for side, x_text, align in (("left", box.left - margin, db.HAlign.HAlignRight),
                                ("right", box.right + margin, db.HAlign.HAlignLeft)):
        names = sorted((name for name, (x, y) in labels.items() if (x < centre) == (side == "left")),
                       key=lambda name: labels[name][1])
        places = spread([labels[name][1] for name in names], text_size * 1.4,
                        box.bottom, box.top)
        for name, y_text in zip(names, places):
            x, y = labels[name]
            elbow = x_text + (margin / 4 if side == "left" else -margin / 4)
            cell.shapes(leader).insert(db.DPath([db.DPoint(x, y), db.DPoint(elbow, y_text),
                                                 db.DPoint(x_text, y_text)], size / 600))
            text = db.DText(name, db.DTrans(db.DVector(x_text, y_text)))
            text.size = text_size
            text.halign = align
            text.valign = db.VAlign.VAlignCenter
            cell.shapes(note).insert(text)

    # Draw the scale bar under the block
    length = scale_length(box.width())
    y_bar = box.bottom - 2 * text_size
    cell.shapes(note).insert(db.DBox(box.left, y_bar - text_size / 4, box.left + length, y_bar))
    text = db.DText(f"{length:g} um", db.DTrans(db.DVector(box.left + length / 2, y_bar - text_size)))
    text.size = text_size
    text.halign = db.HAlign.HAlignCenter
    text.valign = db.VAlign.VAlignTop
    cell.shapes(note).insert(text)
    title = db.DText(f"{block}, {box.width():.1f} x {box.height():.1f} um, commit {drawn_at()}",
                     db.DTrans(db.DVector(box.center().x, box.top + 2 * text_size)))
    title.size = text_size * 1.2
    title.halign = db.HAlign.HAlignCenter
    title.valign = db.VAlign.VAlignBottom
    cell.shapes(note).insert(title)

    # Show it with the kit's colours, implants and markers hidden
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", str(text_size))
    view.set_config("text-font", "1")
    annotated = f"build/layout/{block}_plot.gds"
    layout.write(annotated)
    view.load_layout(annotated, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    item = view.begin_layers()
    while not item.at_end():
        props = item.current()
        if props.source_name in HIDDEN or any(props.name.startswith(word) for word in HIDDEN):
            props.visible = False
            view.set_layer_properties(item, props)
        item.next()
    for info, colour in ((OUTLINE, 0x000000), (LEADER, 0x606060), (NOTE, 0x000000)):
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    frame = db.DBox(box.left - margin - 6 * text_size, box.bottom - 5 * text_size,
                    box.right + margin + 6 * text_size, box.top + 5 * text_size)
    view.zoom_box(frame)
    height = round(WIDTH * frame.height() / frame.width())
    print(f"plot: writing {png}")
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, frame, False)


for block in sys.argv[1:] or BLOCKS:
    plot(block)
