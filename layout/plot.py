"""A small PNG of the drawn charge pump `cp`, rendered from its GDS by KLayout in batch (headless).

    $PYTHON_EXE layout/plot.py build/layout/cp.gds docs/cp-layout.png

Draws the top cell `cp` to fit, about 800 px on its long side, on a dark background: n-well and li1 faint,
diffusion, tap, poly, metal 1 to 3, the MIM top plate (capm), metal 4 hatched, the poly-resistor marker and
the port labels on metal 3. Contacts, vias, implants and other markers are hidden. Colours and stipples come
from the kit's layer properties ($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp) when that file
loads; otherwise from the table below, which repeats the kit's colours with KLayout's built-in stipples.

Needs only the `klayout` Python module (klayout.db, klayout.lay); no X display and no settings in HOME.
Exits non-zero with a one-line message if the GDS is missing or has no cell `cp`, or no PNG was written.
"""
from __future__ import annotations

import os
import sys
import time

import klayout.db as db
import klayout.lay as lay

TOP = "cp"
LONG_SIDE = 800      # px, the image's long side
MARGIN = 8.0         # um around the cell, so that labels at the edge are not cut
RULER_ROOM = 16.0    # um more below the cell, where KLayout draws its scale bar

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
    (70, 5, "met3.label", 0xffffff, HOLLOW, None),                # the port labels (text only)
]

CONFIG = {
    "background-color": "#000000",
    "grid-visible": "true",            # the grid itself is invisible at every zoom, but it carries
    "grid-style0": "invisible",        # the ruler: a scale bar at the bottom left
    "grid-style1": "invisible",
    "grid-style2": "invisible",
    "grid-show-ruler": "true",
    "text-visible": "true",
    "text-color": "#ffffff",           # labels in white, whatever their layer's colour
    "text-lazy-rendering": "false",    # draw every label, however small the view
    "apply-text-trans": "false",       # labels at the font's size, not the text's own size
    "default-font-size": "2",          # KLayout's fixed font, larger than the default (0)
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
    if not layout.has_cell(TOP):
        fail(f"{gds} has no cell '{TOP}'")
    view.cellview(cv_index).set_cell_name(TOP)

    view.clear_layers()
    lyp = kit_lyp()
    styled = style_from_kit(view, lyp) if lyp else set()
    add_own_layers(view, styled)
    view.max_hier()

    # the cell's box with a margin, and an image of the same aspect ratio
    cell_box = layout.cell(TOP).dbbox()
    box = db.DBox(cell_box.left - MARGIN, cell_box.bottom - MARGIN - RULER_ROOM,
                  cell_box.right + MARGIN, cell_box.top + MARGIN)
    scale = LONG_SIDE / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)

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
        os.replace(tmp, png)
    except (RuntimeError, OSError) as err:
        fail(f"no PNG was written to {png}: {str(err).splitlines()[0]}")

    source = "kit colours" if styled else "own colours"
    print(f"plot.py: wrote {png} ({width} x {height} px, {os.path.getsize(png) // 1024} kB, {source}, "
          f"{time.monotonic() - t0:.1f} s)")


if __name__ == "__main__":
    main(sys.argv)
