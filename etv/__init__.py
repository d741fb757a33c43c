"""etv130_hv: SKY130 thick-oxide standard cells drawn from a rule table and a row template."""
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIB = "etv130_hv"


class InputError(Exception):
    """A bad input file: the message names the file and the row."""
