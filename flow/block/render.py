# render.py -- KLayout (klayout -zz -r render.py) PNG pictures of GDS cells, headless (pya.LayoutView).
# -rd jobs=FILE : lines "GDS TOPCELL OUT.png WIDTH_PX"    -rd lyp=LAYER_PROPERTIES.lyp
import pya

lyp = globals().get("lyp", "")
for line in open(jobs).read().splitlines():  # noqa: F821 (set by -rd)
    t = line.split()
    if len(t) < 4:
        continue
    gds, top, png, width = t[0], t[1], t[2], int(t[3])
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.3")
    idx = view.load_layout(gds, True)
    if lyp:
        view.load_layer_props(lyp)
    lay = view.cellview(idx).layout()
    cell = lay.cell(top)
    view.select_cell(cell.cell_index(), idx)
    view.max_hier()
    view.zoom_fit()
    b = cell.dbbox()
    height = max(64, int(width * b.height() / max(b.width(), 1e-9)))
    view.save_image(png, width, height)
    print("PNG %s %dx%d" % (png, width, height))
