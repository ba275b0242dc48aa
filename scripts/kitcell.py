#!/usr/bin/env python3
# =============================================================================
# kitcell.py  Extracts ASAP7 standard cells for ngspice decks
# =============================================================================

import argparse
import os
import pathlib
import re
import sys

LIBRARY = "asap7/netlist/asap7sc7p5t_28_R.sp"


def read_subcircuits(path):
    """Subcircuit bodies of a kit netlist by name, continuation lines joined."""
    subcircuits = {}
    name = None
    body = []
    with open(path) as netlist:
        for raw in netlist:
            line = raw.rstrip("\n")
            if line.startswith("+") and body:
                body[-1] += " " + line[1:]
                continue
            if line.lower().startswith(".subckt"):
                name = line.split()[1]
                body = [line]
            elif line.lower().startswith(".ends") and name:
                body.append(".ends")
                subcircuits[name] = body
                name = None
            elif name:
                body.append(line)
    return subcircuits


def clean_name(name):
    return name.replace("%", "_")


def rewrite(line):
    # drop the extractor's annotations ($X=, $layer=, ...)
    line = re.sub(r"\s\$\S*", "", line).rstrip()
    if not line or line.startswith("*"):
        return None
    words = line.split()
    head = words[0].lower()

    if head == ".subckt":
        words[1] = clean_name(words[1])
    elif head.startswith("m"):
        # the OSDI BSIM-CMG models need device names starting with N, and take
        # their width from nfin, so W= is left out
        words[0] = "N" + words[0]
        words = [w for w in words if not w.lower().startswith("w=")]
    elif head.startswith("x"):
        words[0] = clean_name(words[0])
        words[-1] = clean_name(words[-1])
    return " ".join(words)


def references(body):
    for line in body:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            yield words[-1]


def extract(cells, library):
    subcircuits = read_subcircuits(library)
    order = []
    pending = list(cells)
    while pending:
        name = pending.pop()
        if name in order:
            continue
        if name not in subcircuits:
            raise KeyError(f"{name} not found in {library}")
        order.append(name)
        pending.extend(references(subcircuits[name]))

    lines = []
    for name in reversed(order):
        for line in subcircuits[name]:
            text = rewrite(line)
            if text:
                lines.append(text)
        lines.append("")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--library")
    args = parser.parse_args()

    library = args.library
    if library is None:
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        library = str(pathlib.Path(root) / LIBRARY)

    try:
        lines = extract(args.cells, library)
    except (OSError, KeyError) as error:
        print(f"kitcell: {error}", file=sys.stderr)
        return 1

    header = [f"* {' '.join(args.cells)} from {library}", ""]
    pathlib.Path(args.output).write_text("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
