"""python -m tests.faults FILE: the specification's [faults] checked (check_spec) and the rows of the
damaged copies not built (unbuilt) written to FILE, one a line, tab-separated, for `make unmet`
(python -m etv unmet --rows FILE). A bad specification: one error line naming it, exit 2, FILE not
written."""
import pathlib
import sys

from etv import InputError, cells, flow, spec
from etv.run import write_text
from tests import faults


def main(argv):
    if len(argv) != 1:
        print("python -m tests.faults FILE: one FILE to write", file=sys.stderr)
        return 2
    try:
        data = spec.load()
        faults.check_spec(data, spec.PATH)
        rows = faults.unbuilt(data, cells.all_cells(), flow.blocks_built())
    except InputError as e:
        print(f"tests.faults: {e}", file=sys.stderr)
        return 2
    write_text(pathlib.Path(argv[0]), "".join("\t".join(r) + "\n" for r in rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
