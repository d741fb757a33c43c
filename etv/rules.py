"""The rule table (rules/sky130.tsv), read once. No rule value is written anywhere else."""
import functools
import os
import pathlib

from . import ROOT, InputError

KINDS = {"width", "space", "enclosure", "enclosure_dir", "extension", "size", "area", "grid", "count",
         "exclusion"}
# kinds whose value is no length: area (nm^2) and count (the least number of one shape in another)
OFF_GRID_KINDS = ("area", "count")
COLUMNS = ["key", "kind", "layers", "value", "source"]
# source column: 'deck: rule name' items separated by ';', the name as the deck prints it
SOURCE_DECKS = ("magic", "klayout-mr", "klayout-lydrc", "etv")
KLAYOUT_DECKS = ("klayout-mr", "klayout-lydrc", "etv")
DEFAULT = ROOT / "rules" / "sky130.tsv"


class Rules:
    """Rule values by key, in integer nm; derived sizes are the properties below."""

    def __init__(self, rows, path):
        self.rows = rows
        self.path = path
        self.grid = rows["grid"]["value"]

    def __getitem__(self, key):
        try:
            return self.rows[key]["value"]
        except KeyError:
            raise InputError(f"{self.path}: no rule '{key}' in the table") from None

    # Derived sizes: the one place where rules are combined.
    @property
    def licon_to_diff_edge(self):
        """Diffusion beyond a contact on the side away from the gate."""
        return self["diff.licon.enclosure_dir"]

    @property
    def sd_length(self):
        """Source/drain length from the gate edge to the diffusion edge, one contact column."""
        return max(self["licon.gate.space"] + self["licon.size"] + self["diff.licon.enclosure_dir"],
                   self["diff.gate.extension"])

    @property
    def shared_sd_length(self):
        """Diffusion between two gates with one contact column between them."""
        return 2 * self["licon.gate.space"] + self["licon.size"]

    @property
    def polylicon_pdiff_space(self):
        """Poly contact to p+ diffusion: licon.9 (poly contact to psdm) past the psdm's least enclosure of the
        diffusion (n/psd.5a). Magic has no psdm and checks this sum itself (row polylicon.pdiff.space)."""
        return self["polylicon.psdm.space"] + self["implant.diff.enclosure"]

    @property
    def contact_pitch(self):
        return self["licon.size"] + self["licon.space"]

    @property
    def mcon_pitch(self):
        return self["mcon.size"] + self["mcon.space"]

    def check_grid(self, *values):
        for v in values:
            if v % self.grid:
                raise AssertionError(f"{v} nm is off the {self.grid} nm grid")
        return values[0] if len(values) == 1 else values


def parse(text, path):
    rows = {}
    header = None
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        cols = line.split("\t")
        where = f"{path}:{n}"
        if header is None:
            if cols != COLUMNS:
                raise InputError(f"{where}: header must be {' '.join(COLUMNS)} (tab-separated)")
            header = cols
            continue
        if len(cols) != len(COLUMNS):
            raise InputError(f"{where}: expected {len(COLUMNS)} tab-separated columns, found {len(cols)}")
        key, kind, layers, value, source = (c.strip() for c in cols)
        if not key:
            raise InputError(f"{where}: empty key")
        if key in rows:
            raise InputError(f"{where}: rule '{key}' repeated (first at line {rows[key]['line']})")
        if kind not in KINDS:
            raise InputError(f"{where}: rule '{key}': unknown kind '{kind}'")
        if not layers:
            raise InputError(f"{where}: rule '{key}': no layers")
        if not source or ":" not in source:
            raise InputError(f"{where}: rule '{key}': missing source (deck: rule name)")
        decks = []
        for item in source.split(";"):
            deck, _, name = (t.strip() for t in item.partition(":"))
            if deck not in SOURCE_DECKS or not name:
                raise InputError(f"{where}: rule '{key}': bad source item '{item.strip()}' "
                                 f"(expected '<deck>: <rule name>', deck one of {', '.join(SOURCE_DECKS)})")
            decks.append(deck)
        if not set(decks) & set(KLAYOUT_DECKS):
            raise InputError(f"{where}: rule '{key}': source names no KLayout deck "
                             f"({', '.join(KLAYOUT_DECKS)}); every rule needs one that catches it")
        try:
            v = int(value)
        except ValueError:
            raise InputError(f"{where}: rule '{key}': value '{value}' is not an integer (nm)") from None
        if kind == "exclusion" and v != 0:
            raise InputError(f"{where}: rule '{key}': value {v} must be 0 (an exclusion: A holds no B)")
        if v <= 0 and kind != "exclusion":
            raise InputError(f"{where}: rule '{key}': value {v} must be positive")
        rows[key] = dict(key=key, kind=kind, layers=layers, value=v, source=source, line=n)
    if header is None:
        raise InputError(f"{path}: empty rule table")
    if "grid" not in rows:
        raise InputError(f"{path}: no 'grid' row")
    grid = rows["grid"]["value"]
    for r in rows.values():
        # areas (nm^2) and counts need not sit on the grid
        if r["kind"] not in OFF_GRID_KINDS and r["value"] % grid:
            raise InputError(f"{path}:{r['line']}: rule '{r['key']}': value {r['value']} is off the {grid} nm grid")
    return Rules(rows, path)


def load(path=DEFAULT):
    path = pathlib.Path(path)
    if not path.exists():
        raise InputError(f"{path}: rule table not found")
    return parse(path.read_text(), path)


@functools.lru_cache(maxsize=None)
def default():
    """The table the build uses: rules/sky130.tsv, or the file named by ETV_RULES."""
    return load(os.environ.get("ETV_RULES", DEFAULT))
