"""CDL from each cell's hand-kept template (cells/<name>/<cdl>), filled from the cell data and the
row template's diffusion bands: never read back from the layout."""
from . import InputError
from .cells import cell_name, load_spec


def um(nm):
    return f"{nm / 1000:g}"


def netlist(name, drive, T):
    spec = load_spec(name)
    path = spec["dir"] / spec["cdl"]
    if not path.exists():
        raise InputError(f"{spec['dir'] / 'cell.toml'}: CDL template {path.name} not found")
    dv = spec["drives"][drive]
    values = dict(cell=cell_name(name, drive), fingers=dv.get("fingers", 1))
    dev = spec.get("devices")
    if dev:
        nd, pd = T.band("ndiff"), T.band("pdiff")
        values.update(nfet=dev["nfet"], pfet=dev["pfet"], l=um(dev["l"]),
                      wn=um(dv.get("wn", nd[1] - nd[0])), wp=um(dv.get("wp", pd[1] - pd[0])))
    try:
        return path.read_text().format(**values)
    except KeyError as e:
        raise InputError(f"{path}: unknown field {e} in the CDL template") from None


def library(cells_, T):
    return "".join(netlist(n, k, T) + "\n" for n, k in cells_)
