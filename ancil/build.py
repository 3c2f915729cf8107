"""Write the SPICE, GDS and LEF views of the example cells into build/.

Run under KLayout so that the kit's PCells are loaded:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r ancil/build.py -rd out=build -rd cells=a,b
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402

from ancil import tech  # noqa: E402
from ancil.core import box  # noqa: E402


def build_one(primitive, out):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    cell = primitive.draw(layout)
    b = cell.bbox()
    if b.left != 0 or b.bottom != 0:
        cell.transform(kdb.Trans(-b.left, -b.bottom))
    b = cell.bbox()
    box(cell, "prBoundary", 0, 0, b.right * tech.DBU, b.top * tech.DBU)

    for folder in ("gds", "spice", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    layout.write(str(out / "gds" / f"{primitive.name}.gds"))
    (out / "spice" / f"{primitive.name}.spice").write_text(primitive.spice())
    (out / "lef" / f"{primitive.name}.lef").write_text(primitive.lef(cell))


def main(out, names):
    from ancil.examples import EXAMPLES

    chosen = [p for p in EXAMPLES if not names or p.name in names]
    unknown = set(names) - {p.name for p in EXAMPLES}
    if unknown:
        raise SystemExit(f"build: no example cell named {', '.join(sorted(unknown))}")
    for primitive in chosen:
        build_one(primitive, out)
        print(f"built {primitive.name}")


if __name__ == "__main__":
    arguments = globals()
    out = Path(arguments.get("out", "build"))
    names = [n for n in arguments.get("cells", "").split(",") if n]
    try:
        main(out, names)
    except Exception as error:  # klayout -zz exits 0 on an uncaught error
        import traceback
        traceback.print_exc()
        print(f"build: {error}", file=sys.stderr)
        sys.exit(1)
