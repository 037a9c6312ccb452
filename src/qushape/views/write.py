"""`qushape views`: every view that can be written is written; a view that
cannot (no layout for the LEF) is named with its reason."""
from __future__ import annotations

from pathlib import Path

from .. import QushapeError, project_root


def write_views(out: Path | None = None, doc: Path | None = None, img: Path | None = None,
                short: bool = False, jobs: int = 2, cell: str = "shaper", gds: Path | None = None) -> dict:
    """Returns {'written': [paths], 'skipped': {view: reason}, 'datasheet': {...}}."""
    from .datasheet import write_datasheet
    from .lef import write_lef
    from .sym import check_pins, write_sym
    from .va import write_va
    root = project_root()
    out = Path(out) if out else root / "views"
    doc = Path(doc) if doc else root / "docs" / "datasheet.md"
    img = Path(img) if img else doc.parent / "img"
    written, skipped = [], {}
    pins = check_pins(cell)  # a symbol that disagrees with its schematic stops everything
    written.append(write_sym(out / f"{cell}.sym", cell))
    written.append(write_va(out / f"{cell}.va"))
    try:
        written.append(write_lef(out / f"{cell}.lef", cell, gds=gds, pins=pins))
    except QushapeError as exc:
        skipped["lef"] = str(exc)
    ds = write_datasheet(doc, img, pins, short=short, jobs=jobs)
    written += [ds["doc"], *ds["figures"].values()]
    return {"written": written, "skipped": skipped, "datasheet": ds}
