"""DRC sign-off of one GDS cell: Magic drc(full), the authority, and the KLayout decks beside it."""
from . import kdrc, magic


def drc_all(gds_path, top, workdir):
    """{'magic': ['why @ box', ...], deck: {rule: count}, ...}"""
    workdir.mkdir(parents=True, exist_ok=True)
    result = {"magic": [f"{why} @ {box}" for why, box in magic.drc(gds_path, top, workdir)]}
    result.update(kdrc.run_all(gds_path, top, workdir))
    return result


def drc_total(result):
    return len(result["magic"]) + sum(sum(v.values()) for k, v in result.items() if k != "magic")
