# ------------------------------------------------------------------------------------------------
# plot: a drawn leaf's picture, rendered from its GDS by KLayout in batch, ports named beside it
# ------------------------------------------------------------------------------------------------
"""Usage: python3 layout/plot.py build/layout/NAME.gds docs/NAME-layout.png (make layout-plot).

KLayout draws the GDS's top cell (no X display, no settings in HOME), 1200 px on its long side, in the
kit's colours where its layer file loads; Pillow then writes each port's name in a column beside the
drawing, in the order of the ports' heights and never on top of another, with a line to the port.
"""
from __future__ import annotations

import os
import sys
import time

import klayout.db as db
import klayout.lay as lay
from PIL import Image, ImageDraw, ImageFont

LONG_SIDE = 1200     # px, the drawing's long side
FONT_PX = 18         # the port names' height
COLUMN = 170         # px, the column of port names on each side
MARGIN = 0.03        # of the cell's long side, around the cell
RULER_ROOM = 0.06    # of the long side, more below the cell, where KLayout draws its scale bar

# Built-in KLayout stipples (index into the standard dither patterns).
HOLLOW, DOTTED, COARSE_DOTS, LEFT_HATCH, LIGHT_LEFT_HATCH, RIGHT_HATCH = 1, 2, 3, 4, 5, 8
SPARSE_RIGHT_HATCH = 11

# The layers shown: (layer, datatype, name, colour, fallback stipple, override).
# override is applied over the kit's style too: stipple, fill brightness (negative = darker), or None.
# Colours are mostly the kit's (sky130A.lyp), so the picture looks similar with or without that file.
LAYERS = [
    (64, 20, "nwell", 0x00cc66, HOLLOW, (HOLLOW, -60)),           # faint: outline only, dimmed
    (65, 20, "diff", 0x00ff00, LEFT_HATCH, None),
    (65, 44, "tap", 0xd9cc00, LEFT_HATCH, None),
    (66, 20, "poly", 0xff0000, RIGHT_HATCH, None),
    (66, 13, "poly.res", 0xff8080, HOLLOW, None),                 # resistor marker: outline over the poly
    (67, 20, "li1", 0xffe6bf, COARSE_DOTS, (COARSE_DOTS, -80)),   # faint: sparse dots, dimmed
    (68, 20, "met1", 0x0000ff, LIGHT_LEFT_HATCH, None),
    (69, 20, "met2", 0xff00ff, LIGHT_LEFT_HATCH, None),
    (70, 20, "met3", 0x00ffff, DOTTED, None),
    (89, 44, "capm", 0xc3ccd9, DOTTED, None),
    (71, 20, "met4", 0x5e00e6, SPARSE_RIGHT_HATCH, (SPARSE_RIGHT_HATCH, 40)),  # sparse hatch: see-through
]

CONFIG = {
    "background-color": "#000000",
    "grid-visible": "true",            # the grid itself is invisible at every zoom, but it carries
    "grid-style0": "invisible",        # the ruler: a scale bar at the bottom left
    "grid-style1": "invisible",
    "grid-style2": "invisible",
    "grid-show-ruler": "true",
    "text-visible": "false",           # the port names are written beside the drawing instead
    "bitmap-oversampling": "1",
    "drawing-workers": "1",
}


def fail(msg: str) -> None:
    print(f"plot.py: {msg}", file=sys.stderr)
    sys.exit(1)


def kit_lyp() -> str | None:
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    path = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    return path if os.path.isfile(path) else None


def style_from_kit(view: lay.LayoutView, lyp: str) -> set[tuple[int, int]]:
    """Load the kit's layer properties; keep only our layers visible. Returns the layers it styled."""
    try:
        view.load_layer_props(lyp, 0, False)
    except RuntimeError:
        return set()
    wanted = {(ly, dt): over for ly, dt, _, _, _, over in LAYERS}
    styled: set[tuple[int, int]] = set()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        key = (node.source_layer, node.source_datatype)
        # the kit lists some layers twice; the first entry wins, the others are hidden
        show = key in wanted and key not in styled and not node.has_children()
        node.visible = show
        if show:
            styled.add(key)
            over = wanted[key]
            if over is not None:
                node.dither_pattern, node.fill_brightness = over
        it.next()
    return styled


def add_own_layers(view: lay.LayoutView, skip: set[tuple[int, int]]) -> None:
    """Append our own style for every shown layer the kit's file did not cover."""
    for ly, dt, name, colour, stipple, over in LAYERS:
        if (ly, dt) in skip:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{ly}/{dt}@1"
        node.name = f"{name} - {ly}/{dt}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        if over is not None:
            node.dither_pattern, node.fill_brightness = over
        view.insert_layer(view.end_layers(), node)


def ports(layout: db.Layout, top: db.Cell) -> list[tuple[str, float, float]]:
    """(name, x, y) of each port label in the top cell (text layers of datatype 5), one per name."""
    seen: dict[str, tuple[float, float]] = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.datatype != 5:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                p = it.trans() * shape.text.trans.disp
                seen.setdefault(shape.text.string, (p.x * layout.dbu, p.y * layout.dbu))
            it.next()
    return [(name, x, y) for name, (x, y) in seen.items()]


def font(px: int):
    for path in ("/usr/share/fonts/truetype/dejavu/DejaVuSansMono.ttf",
                 "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"):
        if os.path.isfile(path):
            return ImageFont.truetype(path, px)
    return ImageFont.load_default(size=px)


def spread(wanted: list[float], pitch: float, lo: float, hi: float) -> list[float]:
    """Positions as near the wanted ones as a fixed pitch allows, in order, inside [lo, hi]."""
    out: list[float] = []
    for w in wanted:
        out.append(max(w, out[-1] + pitch) if out else max(w, lo))
    over = out[-1] - hi if out else 0.0
    if over > 0:                      # push back down from the end, keeping the pitch
        out[-1] -= over
        for i in range(len(out) - 2, -1, -1):
            out[i] = min(out[i], out[i + 1] - pitch)
    return out


def annotate(png: str, names: list[tuple[str, float, float]], to_px) -> None:
    """Widen the picture by a column on each side and write each port's name there, with a line."""
    img = Image.open(png).convert("RGB")
    w, h = img.size
    canvas = Image.new("RGB", (w + 2 * COLUMN, h), (0, 0, 0))
    canvas.paste(img, (COLUMN, 0))
    draw = ImageDraw.Draw(canvas)
    f = font(FONT_PX)
    pitch = FONT_PX + 4
    for side in ("left", "right"):
        mine = [(n, *to_px(x, y)) for (n, x, y) in names
                if (to_px(x, y)[0] < w / 2) == (side == "left")]
        mine.sort(key=lambda t: t[2])
        ys = spread([py for (_, _, py) in mine], pitch, pitch / 2, h - pitch / 2)
        for (name, px, py), ty in zip(mine, ys):
            tw = draw.textlength(name, font=f)
            tx = COLUMN - 12 - tw if side == "left" else COLUMN + w + 12
            ex = COLUMN - 8 if side == "left" else COLUMN + w + 8
            draw.line([(ex, ty), (COLUMN + px, py)], fill=(255, 255, 255), width=1)
            draw.ellipse([COLUMN + px - 3, py - 3, COLUMN + px + 3, py + 3], fill=(255, 255, 255))
            draw.text((tx, ty - FONT_PX / 2 - 2), name, font=f, fill=(255, 255, 255))
    canvas.save(png)


def main(argv: list[str]) -> None:
    if len(argv) != 3:
        fail("usage: plot.py IN.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        fail(f"no GDS at {gds}")

    t0 = time.monotonic()
    view = lay.LayoutView()
    for name, value in CONFIG.items():
        view.set_config(name, value)
    try:
        cv_index = view.load_layout(gds, False)
    except RuntimeError as err:
        fail(f"cannot read {gds}: {str(err).splitlines()[0]}")
    layout = view.cellview(cv_index).layout()
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, not one")
    top = layout.cell(tops[0])
    view.cellview(cv_index).set_cell_name(top.name)

    view.clear_layers()
    lyp = kit_lyp()
    styled = style_from_kit(view, lyp) if lyp else set()
    add_own_layers(view, styled)
    view.max_hier()

    # the cell's box with a margin, and an image of the same aspect ratio
    cell_box = top.dbbox()
    long = max(cell_box.width(), cell_box.height())
    margin, ruler = MARGIN * long, RULER_ROOM * long
    box = db.DBox(cell_box.left - margin, cell_box.bottom - margin - ruler,
                  cell_box.right + margin, cell_box.top + margin)
    scale = LONG_SIDE / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)

    def to_px(x: float, y: float) -> tuple[float, float]:
        return (x - box.left) * scale, (box.top - y) * scale

    # render to a temporary file and move it into place, so a failed run leaves no stale or half PNG
    out_dir = os.path.dirname(os.path.abspath(png))
    tmp = os.path.join(out_dir, f".{os.path.basename(png)}.tmp.png")
    try:
        os.makedirs(out_dir, exist_ok=True)
        if os.path.exists(tmp):
            os.remove(tmp)
        view.save_image_with_options(tmp, width, height, 1, 1, 0, box, False)
        if not os.path.isfile(tmp) or os.path.getsize(tmp) == 0:
            fail(f"no PNG was written to {png}")
        annotate(tmp, ports(layout, top), to_px)
        os.replace(tmp, png)
    except (RuntimeError, OSError) as err:
        fail(f"no PNG was written to {png}: {str(err).splitlines()[0]}")

    source = "kit colours" if styled else "own colours"
    print(f"plot.py: wrote {png} ({width + 2 * COLUMN} x {height} px, {os.path.getsize(png) // 1024} kB, "
          f"{source}, {time.monotonic() - t0:.1f} s)")


if __name__ == "__main__":
    main(sys.argv)
