"""Cells that a signoff configuration lists and names, for the catalogue check.

Usage: python3 checks/signoff_cells.py CONFIG [ROOT]

Reads CONFIG and every file it includes (paths relative to ROOT, by default
the folder above checks/) and prints one line per cell:

    list CELL         in library.cells or as the name of a [[cell]]
    name CELL WHERE   in a spec's or a bench's cell, or in a fault's
                      "check:CELL" for a check of drawn layouts

A file that cannot be read, or a value of the wrong type, ends the run with
exit code 1 and a line on stderr.
"""

import pathlib
import sys
import tomllib

# checks that judge one drawn cell, as "fails" names them
DRAWN = ("drc", "lvs", "pex", "lef", "abutment", "original")

# every check of a cells or analog configuration (signoff help checks)
CHECKS = DRAWN + ("lock", "routed", "logic", "liberty", "arcs", "spec", "rebuilt", "goals", "faults")


def load(path, root, seen):
    path = (root / path).resolve()
    if path in seen:
        raise ValueError(f"{path} is included twice")
    seen.append(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    tables = [data]
    include = data.get("include", [])
    for other in [include] if isinstance(include, str) else include:
        tables += load(other, root, seen)
    return tables


def text(value, where):
    if not isinstance(value, str) or not value:
        raise ValueError(f"{where} is {value!r}, not a cell name")
    return value


def cells(config, root):
    listed = []
    named = []
    for data in load(config, root, []):
        library = data.get("library", {})
        names = library.get("cells", [])
        if not isinstance(names, list):
            raise ValueError(f"library.cells is {names!r}, not a list")
        listed += [text(name, "an entry of library.cells") for name in names]
        for cell in data.get("cell", []):
            listed.append(text(cell.get("name"), "the name of a [[cell]]"))
        for kind in ("spec", "bench"):
            for entry in data.get(kind, []):
                if "cell" in entry:
                    where = f"{kind} {entry.get('name', '?')}"
                    named.append((text(entry["cell"], f"the cell of {where}"), where))
        for fault in data.get("fault", []):
            where = f"fault {fault.get('name', '?')}"
            if "fails" not in fault:
                if "command" not in fault:
                    raise ValueError(f"{where} names neither a failing check nor a command")
                continue
            check, colon, item = text(fault["fails"], f"the check that {where} fails").partition(":")
            if check not in CHECKS:
                raise ValueError(f"{where} fails {fault['fails']!r}, and signoff has no check {check!r}")
            if colon and not item:
                raise ValueError(f"{where} fails {fault['fails']!r}, which names no item")
            if check in DRAWN and item:
                named.append((item, where))
    return listed, named


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: signoff_cells.py CONFIG [ROOT]", file=sys.stderr)
        return 1
    root = pathlib.Path(arguments[1] if len(arguments) > 1 else pathlib.Path(__file__).resolve().parent.parent)
    try:
        listed, named = cells(arguments[0], root)
    except (OSError, ValueError, AttributeError, tomllib.TOMLDecodeError) as problem:
        print(f"signoff_cells: {arguments[0]}: {problem}", file=sys.stderr)
        return 1
    for cell in listed:
        print("list", cell)
    for cell, where in named:
        print("name", cell, where)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
