"""PNG pictures of layouts, drawn by KLayout (pya.LayoutView) with the kit's layer colours."""
from __future__ import annotations

from pathlib import Path

from .. import pdk
from ..verify.run import ToolError, run

SCRIPT = r"""
import pya
lv = pya.LayoutView()
lv.load_layout(r"{gds}", 0)
lv.load_layer_props(r"{lyp}")
lv.max_hier()
cv = lv.active_cellview()
cv.cell = cv.layout().cell(r"{top}")
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.set_config("default-text-size", "{text}")
hide = {hide}
it = lv.begin_layers()
while not it.at_end():
    lp = it.current()
    if lp.source_layer in hide or (lp.source_layer, lp.source_datatype) in [(235, 4), (81, 4)]:
        lp.visible = False
        lv.set_layer_properties(it, lp)
    it.next()
lv.zoom_fit()
lv.save_image(r"{png}", {w}, {h})
"""


def render(gds: Path, top: str, png: Path, width: int = 1600, height: int = 1000,
           hide_layers: tuple = (), text_size: float = 0.3) -> Path:
    gds, png = Path(gds).resolve(), Path(png).resolve()
    script = png.with_suffix(".render.py")
    script.write_text(SCRIPT.format(gds=gds, lyp=pdk.tech_file(pdk.KLAYOUT_LYP), top=top, png=png,
                                    w=width, h=height, hide=list(hide_layers), text=text_size))
    run(["klayout", "-zz", "-r", str(script)], png.parent, png.stem + ".render.log")
    script.unlink(missing_ok=True)
    if not png.exists():
        raise ToolError(f"KLayout did not render {png}")
    return png


TEMPLATE_ROW = ("tap_vdd", "tap_vss", "tap_vmid", "inv_x1", "tiemid", "tiehi", "fill_1",
                "tap_vmid", "tap_vss", "tap_vdd")


def template_picture(png: Path, workdir: Path) -> Path:
    """docs/template.png: two rows of real cells (TEMPLATE_ROW), the upper row flipped so that
    both share the VDD rail and the merged VDD well, rendered from their GDS."""
    from .. import cells, template as T
    from ..geom import Layout
    top = Layout("template_rows")
    built = {n: cells.get(n).build() for n in set(TEMPLATE_ROW)}
    for r, flip in enumerate((False, True)):
        x = 0.0
        for n in TEMPLATE_ROW:
            b = built[n]
            top.place(b.cell, round(x, 3), (2 * T.HEIGHT) if flip else 0.0, mirror_x=flip)
            x += b.spec.sites * T.SITE
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    gds = workdir / "template_rows.gds"
    top.write_gds(gds)
    return render(gds, top.name, png, hide_layers=(235,))


def main(argv=None) -> int:
    """python -m evtrit.views.render: docs/template.png (make docs)."""
    import argparse
    import sys
    ap = argparse.ArgumentParser(prog="python -m evtrit.views.render", description=main.__doc__)
    ap.add_argument("--png", default="docs/template.png")
    ap.add_argument("--build", default="build/docs", help="work folder of the picture's GDS")
    a = ap.parse_args(argv)
    if (rc := pdk.refused("render")):
        return rc
    try:
        print(template_picture(Path(a.png), Path(a.build)))
    except ToolError as e:
        print(f"render: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
