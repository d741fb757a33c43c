"""No tracked text file says that a person did this project's work: every file the repository tracks
(git ls-files from ROOT) is read, and a line that says a netlist, table or check was made or set by a
person fails, named file:line. What a user of `etv check` may do to a cell of their own ("a cell
edited by hand", a GDS file "hand-edited") is allowed, and so is the project's term "hand-kept" (a
CDL template kept as source)."""
import re
import subprocess

import pytest

from etv import ROOT

# Each pattern is written so that its own source line does not match it.
PERSON = r"(?:hand|hands|me|us|myself|ourselves|a\s+person|someone|somebody|a\s+human|humans?|" \
         r"(?:the|an?)\s+(?:author|designer|engineer|developer|maintainer|user)s?|people|the\s+team)"
WORDING = [
    ("by_hand", re.compile(r"(?<!edited )\bby\s+hand\b", re.I)),
    ("hand_written", re.compile(r"\bhand[- ]?written\b", re.I)),
    ("manual(ly)", re.compile(r"\bmanual(?:ly)\b", re.I)),
    ("written_by_a_person", re.compile(rf"\bwritten\s+by\s+{PERSON}\b", re.I)),
    ("I_we_wrote", re.compile(r"\b(?:I|we)\s+(?:wrote|have\s+written)\b", re.I)),
]


def tracked_text():
    """{path relative to ROOT: text} of every tracked file that is UTF-8 text (no NUL byte)."""
    names = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    out = {}
    for name in names.decode().split("\0"):
        path = ROOT / name
        if not name or not path.is_file():
            continue
        data = path.read_bytes()
        if b"\0" in data:
            continue
        try:
            out[name] = data.decode("utf-8")
        except UnicodeDecodeError:
            continue
    return out


def findings(files):
    """['file:line: what (the line)'] of each line of {name: text} that says a person did the work."""
    out = []
    for name, text in sorted(files.items()):
        for i, line in enumerate(text.splitlines(), 1):
            what = [w for w, pattern in WORDING if pattern.search(line)]
            if what:
                out.append(f"{name}:{i}: {', '.join(what)}: {line.strip()}")
    return out


# Lines that say a person did the work; "|" keeps each out of this file's own scan and is taken out.
FOUND = ["// Written by| hand (no synthesis).", "// Written by| hand.", "(set it by| hand: the table)",
         "a hand|-written netlist", "a hand|written table", "hand| written", "set manual|ly", "Manual|ly drawn",
         "written by| me", "Written by| the designer", "written by| a person", "I| wrote this", "we| wrote it"]


@pytest.mark.parametrize("line", [x.replace("|", "") for x in FOUND])
def test_wording_found(line):
    found = findings({"x": line})
    assert found and all(f.startswith("x:1: ") and f.endswith(f": {line}") for f in found), found


@pytest.mark.parametrize("line", [
    "## Checking a cell edited by hand", "(a cell edited by hand): DRC between",
    "a GDS file (a hand-edited one)", "hand-kept CDL template", "Written by `make candidates` (etv/candidates.py)",
    "written by python -m etv list --make", "an R+C netlist written by extract(..., 'rc')",
    "the manual's section", "the pass device hands the level over"])
def test_allowed_wording(line):
    assert findings({"x": line}) == []


def test_no_file_says_a_person_did_the_work():
    files = tracked_text()
    assert "tests/test_1_wording.py" in files and "README.md" in files
    found = findings(files)
    assert not found, "wording that says a person did this project's work:\n" + "\n".join(found)
