"""Where the process kit and the tools are. A missing piece raises NoKit, whose message starts 'nokit'."""
import os
import pathlib
import shutil

from . import ROOT


class NoKit(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("nokit: PDK_ROOT is not set (expected the folder holding sky130A)")
    p = pathlib.Path(root) / "sky130A"
    if not (p / "libs.tech").is_dir():
        raise NoKit(f"nokit: {p}/libs.tech not found (PDK_ROOT={root})")
    return p


def path(rel):
    """A file of the kit, relative to sky130A/."""
    p = pdk_root() / rel
    if not p.exists():
        raise NoKit(f"nokit: {p} is missing")
    return p


def hvl(rel="", shared=None):
    """A file of the kit's thick-oxide library, kept as reference data in ../shared/kit-hvl beside the
    repository (sky130_fd_sc_hvl is not installed under PDK_ROOT); read at run time, never copied."""
    base = (shared or ROOT.parent / "shared") / "kit-hvl"
    p = base / rel
    if not p.exists():
        raise NoKit(f"nokit: {p} is missing (the kit's thick-oxide library sky130_fd_sc_hvl, "
                    f"expected in {base})")
    return p


def tool(name):
    exe = shutil.which(name)
    if not exe:
        raise NoKit(f"nokit: tool '{name}' is not on PATH")
    return exe


def magicrc():
    return path("libs.tech/magic/sky130A.magicrc")


def netgen_setup():
    return path("libs.tech/netgen/sky130A_setup.tcl")


def spice_lib():
    return path("libs.tech/combined/sky130.lib.spice")
