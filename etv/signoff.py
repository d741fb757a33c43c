"""DRC sign-off of one GDS cell: Magic drc(full), the authority, and the KLayout decks beside it."""
import json

from . import arrays, kdrc, magic
from .run import write_text


def drc_all(gds_path, top, workdir):
    """{'magic': ['why @ box', ...], deck: {rule: count}, ...}"""
    workdir.mkdir(parents=True, exist_ok=True)
    result = {"magic": [f"{why} @ {box}" for why, box in magic.drc(gds_path, top, workdir)]}
    result.update(kdrc.run_all(gds_path, top, workdir))
    return result


def drc_total(result):
    return len(result["magic"]) + sum(sum(v.values()) for k, v in result.items() if k != "magic")


def drc_placement(rows, drawings_, top, workdir):
    """drc_all on the placement `rows` (see arrays.build) of `drawings_`, written to workdir/<top>.gds;
    the result also in workdir/drc.json."""
    path = workdir / f"{top}.gds"
    workdir.mkdir(parents=True, exist_ok=True)
    arrays.build(rows, drawings_, top).write(str(path))
    result = drc_all(path, top, workdir)
    write_text(workdir / "drc.json", json.dumps(result, indent=1))
    return result
